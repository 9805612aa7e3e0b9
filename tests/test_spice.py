# ============================================================================
# test_spice.py    ngspice runner, figure parser and run pool
# ============================================================================

import concurrent.futures
from pathlib import Path

import pytest

from nilwatt import kit as kits
from nilwatt.kit import Corner, KitError
from nilwatt.spice import SPICEINIT, Job, Pool, SpiceError, log_errors, parse_figures, run

CASES = Path(__file__).parent / "cases" / "spice"

TT          = Corner("tt", "tt", 0.45, 27)
SS_COLD_LOW = Corner("ss_cold_low", "ss", 0.40, -20, "high", "high")


def with_header(name, corner):
    """A case deck with the kit's models of one corner after its title."""
    title, *body = (CASES / name).read_text().split("\n")
    return "\n".join([title, *kits.load("sky130A").header(corner), *body])


def plain(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_resistor_at_tt_and_high_passives(tmp_path):
    jobs = [Job(with_header("resistor.sp", TT), tmp_path / "tt"),
            Job(with_header("resistor.sp", SS_COLD_LOW), tmp_path / "ss_cold_low")]
    with Pool(workers=2) as pool:
        typical, high = pool.run(jobs)

    assert typical.folder == (tmp_path / "tt").resolve()
    assert (tmp_path / "tt" / ".spiceinit").read_text().split("\n")[:3] == list(SPICEINIT)
    assert "Total elapsed time" in typical.log.read_text() or "Total CPU time" in typical.log.read_text()

    # 3.5 um of 0.35 um poly at about 330 ohm a square, heads included
    assert 3.5 < typical.values["r_kohm"] < 5.5
    assert high.values["r_kohm"] > typical.values["r_kohm"] * 1.03


def test_error_line_raises_with_log(tmp_path):
    with pytest.raises(SpiceError, match=r"unknown subckt.*see .*run\.log"):
        run(Job(plain("unknown_cell.sp"), tmp_path))


def test_failed_measure_raises(tmp_path):
    with pytest.raises(SpiceError, match="t_cross"):
        run(Job(plain("failed_measure.sp"), tmp_path))


def test_failed_measure_allowed_is_left_out(tmp_path):
    result = run(Job(plain("failed_measure.sp"), tmp_path, may_fail=("t_cross",)))
    assert result.values == {"v_end": 0.45}


def test_no_analysis_raises(tmp_path):
    with pytest.raises(SpiceError, match="no analysis"):
        run(Job(plain("no_analysis.sp"), tmp_path))


def test_exit_code_raises(tmp_path):
    with pytest.raises(SpiceError, match="exited with 3"):
        run(Job(plain("exit_code.sp"), tmp_path))


def test_aborted_log_lines_are_errors():
    errors = log_errors(plain("aborted.log"))
    assert any("Timestep too small" in line for line in errors)
    assert any("simulation(s) aborted" in line for line in errors)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def test_pool_takes_any_executor_and_raises_after_all_end(tmp_path):
    jobs = [Job(plain("unknown_cell.sp"), tmp_path / "bad"),
            Job(plain("failed_measure.sp"), tmp_path / "good", may_fail=("t_cross",))]
    with concurrent.futures.ThreadPoolExecutor(2) as executor:
        with pytest.raises(SpiceError, match="unknown subckt"):
            Pool(executor).run(jobs)
        assert not executor._shutdown
    assert (tmp_path / "good" / "run.log").is_file()


# ----------------------------------------------------------------------------
# Figure parser
# ----------------------------------------------------------------------------

def test_parser_reads_values_measures_and_complex():
    text = "\n".join(line for line in plain("garbled.log").split("\n") if not line.startswith("gain_db"))
    assert parse_figures(text) == [("i_ua", 450.0), ("t_delay", 1.234e-06), ("v_ac", -3.0103)]


def test_parser_refuses_garbled_number():
    with pytest.raises(SpiceError, match="gain_db = 4.1e1.2"):
        parse_figures(plain("garbled.log"))


@pytest.mark.parametrize("line", ["gain = abc", "gain = ", "gain = 3,1.5e+00", "gain = failed"])
def test_parser_refuses_line(line):
    with pytest.raises(SpiceError):
        parse_figures(f"i_ua = 1\n{line}\n")


def test_parser_keeps_repeated_names_in_order():
    assert parse_figures("vos_mv = 1.5\nvos_mv = -0.5\n") == [("vos_mv", 1.5), ("vos_mv", -0.5)]


# ----------------------------------------------------------------------------
# Model headers and bench decks
# ----------------------------------------------------------------------------

def test_header_swaps_passive_corner():
    kit = kits.load("sky130A")
    typical = kit.header(TT)
    assert typical[-2:] == [".option seed=1", ".temp 27"]
    assert any("parameters_fet_tt.spice" in line for line in typical)
    assert any("res_typical__cap_typical.spice" in line for line in typical)
    assert not any(line.startswith(".lib") for line in typical)

    header = "\n".join(kit.header(SS_COLD_LOW))
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high__lin"):
        assert f"{name}.spice" in header
    assert "_nom" not in header and "typical" not in header and ".lib" not in header
    assert header.endswith(".temp -20")


def test_corner_moves_res_and_cap_together():
    with pytest.raises(KitError, match="res and cap together"):
        Corner("odd", "ss", 0.40, -20, "high", "typ")
