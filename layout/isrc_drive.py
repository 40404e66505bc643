# ============================================================================
# isrc_drive.py  --  layout of the drive source and its trim DAC
# ============================================================================
"""Draws the cell isrc_drive with klayout.db shapes and writes its GDS.

    python layout/isrc_drive.py build/gds/isrc_drive.gds

The drawing is the sense source's (layout/isrc_sense.py) with five fingers of
8/4 a unit, so the array has 18 rows of 9 units.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from isrc_sense import Source, build, show  # noqa: E402

DRIVE = Source("isrc_drive", fingers=5, out="OUT", other="DUMP", select="DRV",
               switch_w=50, switch_nf=10, gate_driver_n=2.5, gate_driver_p=5,
               grid=(18, 9), aspect=0.9, cascode_rows=4, wide=2000)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/isrc_drive.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    place = build(DRIVE, out)
    if "--show" in sys.argv:
        show(place, *DRIVE.grid)
