# ============================================================================
# window.py  --  integrator output window against the common mode
# ============================================================================
"""Integrator outputs inside the span where Rout is at least 100 Mohm.

The core, loaded by the integrator and the comparator, is fed by the bias
block. An operating point with the CM loop closed gives the part's output
common mode. A DC sweep of both outputs with CMC held gives each output's
Rout against its level. The common mode, less and plus the modulator's
swing, must lie 50 mV inside the span where both hold 100 Mohm.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from thorel import deck, window  # noqa: E402

LEVELS = (0.36, 1.56, 0.04)
SENSE_CM = 0.3


DECK = """\
Thorel integrator window
{header}
{netlist}

* ---- Supply and bias --------------------------------------------------------
vdd     VDD    0      {{vdd}}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Clocks held, sense nodes at the drive mid-level -------------------------
vsns    sns0   0      {{vdd}}
rsns    sns0   SNS    1k
vref    ref0   0      {{vdd}}
rref    ref0   REF    1k
vtl     TL     0      {sense}
vtr     TR     0      {sense}

* ---- Core with its loads ------------------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMFB CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
vclk    CMPCLK 0      0
cbs     BS     0      5f
cwip    IP     0      30f
cwin    IN     0      30f

* The first operating point has the CM loop closed and the outputs free, with
* IP - IN held at zero by a very large inductor as the modulator's loop holds
* it. The sweep then opens the loop with CMC held where it settled and forces
* both outputs together; the resistors switch between the two. Each output's
* conductance is the slope of its current between neighbouring levels.
rloop   CMFB   CMC    1m
lservo  IP     IN     1e13
rcmc    CMC    cmc0   1e15
vcmc    cmc0   0      dc 0
rfp     IP     fp     1e15
vfp     fp     level  dc 0
rfn     IN     fn     1e15
vfn     fn     level  dc 0
vlevel  level  0      dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter
op
let cm = (v(IP) + v(IN)) / 2
let cmc = v(CMC)
echo cm_v = $&cm
echo vcm_v = $&v(VCM)
echo cmc_v = $&cmc
alter vcmc dc = $&cmc
alter rloop = 1e15
alter rcmc = 1m
alter rfp = 1m
alter rfn = 1m
dc vlevel {start} {stop} {step}
wrdata sweep.txt i(vfp) i(vfn)
.endc
.end
"""


def deck_text(header_text, netlist_text):
    start, stop, step = LEVELS
    return DECK.format(header=header_text, netlist=netlist_text, sense=SENSE_CM, start=start, stop=stop, step=step)


def main():
    header_path = os.environ.get("SIGNOFF_HEADER", "")
    netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/window"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        swing = window.swing_v(corner)
        log = deck.run(deck_text(deck.header(header_path), deck.netlist(netlist_path)), folder, "window")
        sweep = window.points(window.read_sweep(folder / "sweep.txt"), round((LEVELS[1] - LEVELS[0]) / LEVELS[2]) + 1)
        result = window.margins(sweep, window.printed(log, "cm_v"), window.printed(log, "vcm_v"), swing)
    except (deck.DeckError, window.WindowError) as error:
        print(f"window failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"swing_v = {swing:.4f}")
    return 0


if __name__ == "__main__":
    status = main()
    deck.print_cpu()
    sys.exit(status)
