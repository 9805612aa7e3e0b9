# ============================================================================
# cli.py    the nilwatt command and its subcommands
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from nilwatt import NilwattError, kit as kits
from nilwatt.budget import report as budget_report
from nilwatt.design import CELLS, load_cell, load_design
from nilwatt.netlist.render import emit as emit_all

DESIGN = "design/adsm.toml"
SIGNOFF_RUN = "build/signoff/adsm"


class ArgumentError(NilwattError):
    pass


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors are one line, like every other error."""

    def error(self, message):
        raise ArgumentError(message)


# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

def emit(args, kit):
    for path in emit_all(Path.cwd(), args.design):
        print(f"wrote {_shown(path)}")
    return 0


def layout(args, kit):
    design = load_design(args.design)
    try:
        from nilwatt.layout.cells import GENERATORS
        from nilwatt.layout.checks import check_layouts
        from nilwatt.layout.declaration import declaration_path, write_declaration
        from nilwatt.layout.gds import write_gds
        from nilwatt.layout.wells import write_well_views
    except ImportError as error:
        raise NilwattError(f"the layout library does not import ({error})") from None

    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        raise NilwattError(f"no generator for {', '.join(unknown)}; there are {', '.join(sorted(GENERATORS)) or 'none'}")
    if not names:
        raise NilwattError("no cell generator is registered")

    # generate every cell
    built = {}
    for name in names:
        table = load_cell(CELLS / f"{name}.toml")
        try:
            built[name] = GENERATORS[name](design, table)
        except NilwattError as error:
            raise NilwattError(f"cell {name}: {error}") from None
        except Exception as error:
            raise NilwattError(f"cell {name}: the generator failed with {type(error).__name__}: {error}") from None

    # Write each GDS and its declaration under temporary names, the GDS keeping
    # its .gds suffix, since the writer may pick the format by it. Move the
    # files in only when every cell is written.
    folder = Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, design_object in built.items():
            temporary = folder / f".{name}.{os.getpid()}.gds"
            staged.append((temporary, folder / f"{name}.gds"))
            write_gds(design_object, str(temporary), name)
            if not temporary.is_file() or temporary.stat().st_size == 0:
                raise NilwattError(f"cell {name}: write_gds wrote nothing")
            declared = declaration_path(temporary)
            staged.append((declared, declaration_path(folder / f"{name}.gds")))
            try:
                write_declaration(design_object, declared, name)
            except NilwattError as error:
                raise NilwattError(f"cell {name}: {error}") from None
    except Exception as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        if isinstance(error, NilwattError):
            raise
        raise NilwattError(f"cell {name}: writing its GDS or declaration failed with {type(error).__name__}: {error}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
        print(f"wrote {path.as_posix()}")

    # wells of the bulk-driven inputs, for the benches' diodes
    for path in write_well_views(built, folder):
        print(f"wrote {path.as_posix()}")

    # check every GDS of the folder, then fail on any flag
    check_layouts(folder, shown=lambda path: print(f"wrote {path.as_posix()}"))
    return 0


def characterise(args, kit):
    from nilwatt.devices import characterise as devices
    if args.plots:
        from nilwatt.devices.plots import draw
        for path in draw(Path(args.out)):
            print(f"wrote {_shown(path)}")
        return 0
    if args.check:
        return devices.check(kit, Path(args.out), args.workers)
    return devices.characterise(kit, Path(args.out), args.workers)


def compare(args, kit):
    from nilwatt.compare import compare as run_compare
    return run_compare(Path.cwd(), args.only, Path(args.signoff), Path(args.pending), Path(args.design),
                       args.workers, args.kit)


def size(args, kit):
    from nilwatt.files import write_atomic
    from nilwatt.results import pending_rows, read_run
    from nilwatt.sizing.comparator import size as size_comparator
    from nilwatt.sizing.integrator import size as size_integrator

    # Read the run and the open items first, and write the design point last,
    # so that a failing command leaves it as it was. Exit 2 on an error.
    try:
        run = None if args.no_run else read_run(args.signoff)
        pending = pending_rows(args.pending)
        status, writes = size_comparator(Path.cwd(), Path(args.design), run, args.check)
        print()
        status = max(status, size_integrator(Path.cwd(), Path(args.design), run, pending))
        for path in write_atomic(writes):
            print(f"wrote {_shown(path)}")
        return status
    except NilwattError as error:
        print(f"nilwatt: error: {error}", file=sys.stderr)
        return 2


def budget(args, kit):
    text, within = budget_report(args.folder, args.allocation, args.pending)
    print(text)
    return 0 if within else 1


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def parser():
    top = Parser(prog="nilwatt", description="Sizes, emits and lays out sub-0.5 V bulk-driven circuits on SKY130.")
    top.add_argument("--kit", default="sky130A",
                     help="process kit under $PDK_ROOT for layout and characterise (default sky130A)")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser)

    one = commands.add_parser("emit", help="render cell netlists and bench decks from templates")
    one.add_argument("--design", default=DESIGN, help=f"design point (default {DESIGN})")
    one.set_defaults(run=emit)

    one = commands.add_parser("layout", help="draw cells and write build/gds/CELL.gds")
    one.add_argument("--design", default=DESIGN, help=f"design point (default {DESIGN})")
    one.add_argument("cells", nargs="*", metavar="CELL", help="cells to draw (default all)")
    one.set_defaults(run=layout, kit_needed=True)

    one = commands.add_parser("characterise", help="device tables from the kit models, or their check")
    one.add_argument("--out", default="data/devices", help="table folder (default data/devices)")
    one.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    one.add_argument("--check", action="store_true",
                     help="regenerate tt, 27 C at two lengths and compare with the tables within 1 %%")
    one.add_argument("--plots", action="store_true", help="redraw the datasheet figures from the tables only")
    one.set_defaults(run=characterise, kit_needed=True)

    one = commands.add_parser("compare", help="the equation engine's predictions beside ngspice, into doc/compare.rst")
    one.add_argument("--only", nargs="+", default=(), metavar="ROW", help="these rows alone, without writing the page")
    one.add_argument("--signoff", default=SIGNOFF_RUN, help=f"a finished signoff run (default {SIGNOFF_RUN})")
    one.add_argument("--pending", default="signoff/pending", help="the open items (default signoff/pending)")
    one.add_argument("--design", default=DESIGN, help=f"design point (default {DESIGN})")
    one.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    one.set_defaults(run=compare)

    one = commands.add_parser("size", help="size the comparator's load from its targets, and predict both cells beside ngspice")
    one.add_argument("--design", default=DESIGN, help=f"design point (default {DESIGN})")
    one.add_argument("--signoff", default=SIGNOFF_RUN, help=f"a finished signoff run (default {SIGNOFF_RUN})")
    one.add_argument("--no-run", action="store_true",
                     help="print the predictions alone, before any signoff run exists")
    one.add_argument("--pending", default="signoff/pending", help="the open items (default signoff/pending)")
    one.add_argument("--check", action="store_true",
                     help="compute without writing, and fail where the design point holds another load")
    one.set_defaults(run=size, kit_needed=True)

    one = commands.add_parser("budget", help="runs and data rows of a finished signoff run against their allocation")
    one.add_argument("folder", nargs="?", default=SIGNOFF_RUN, help=f"its output folder (default {SIGNOFF_RUN})")
    one.add_argument("--allocation", default="signoff/budget.toml",
                     help="runs, data rows and planned core-minutes of each bench and fault (default signoff/budget.toml)")
    one.add_argument("--pending", default="signoff/pending", help="the open items (default signoff/pending)")
    one.set_defaults(run=budget)
    return top


def main(argv=None) -> int:
    try:
        args = parser().parse_args(argv)
        kit = kits.load(args.kit) if getattr(args, "kit_needed", False) else None
        return args.run(args, kit)
    except NilwattError as error:
        print(f"nilwatt: error: {error}", file=sys.stderr)
        return 2 if isinstance(error, ArgumentError) else 1


def _shown(path):
    try:
        return Path(path).relative_to(Path.cwd()).as_posix()
    except ValueError:
        return Path(path).as_posix()
