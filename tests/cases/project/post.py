# ============================================================================
# post.py    derived figures of the probe bench
# ============================================================================

import os
import pathlib

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
name, _, value = (folder / "resistance.txt").read_text().strip().partition("=")
if name.strip() != "r_kohm":
    raise SystemExit(f"post.py: unexpected line in {folder / 'resistance.txt'}")

print(f"g_us = {1e3 / float(value):.6e}")
print(f"post_vdd = {os.environ['SIGNOFF_VDD']}")
print(f"post_temp = {os.environ['SIGNOFF_TEMP']}")
