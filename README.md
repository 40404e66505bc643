# Thorel

Thorel is the readout of a thermal-conductivity CO2 sensor, in SKY130 at 1.8 V.
It heats two tungsten hot-wire transducers in a bridge with square-wave drive
currents and digitises the phase lag of their temperature transients with a
continuous-time phase-domain delta-sigma modulator. The lag gives the thermal
time constant tau of the wires, which follows the thermal conductivity of the
air and so its CO2 content. The target is 100 ppm of tau in a 1.8 s conversion.

```
 IBIAS -> bias -+-> isrc_drive x2 (2.5 mA, DRV: transducer or dump) -+
                +-> isrc_sense x3 (0.5 mA, SNS: top or mid node)   -+
                                                                     v
        TL -[Rp1 poly 110 ohm]- XL -[Rt1 transducer]- VSS     bridge (poly_res + pads)
        TR -[Rp2 poly 110 ohm]- XR -[Rt2 transducer]- VSS
                  | TL, TR
                  v
   chopper (SNS) -> gm_fc -> commutator (REF) -> IP/IN -> comparator (CMPCLK) -> BS
                    ^ cmfb <-----------------------+  cint: 2 x 25 pF MIM, antiparallel
                                                                     |
   clock generator: DRV, SNSIN, REF0, REF1, CMPCLK    phase_select <-+ (REF, SNS)
```

## 1. Results

Every figure below is from the schematic with estimated wire loads, run by
`signoff sim` at the corners named; nothing is drawn or extracted yet. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and
capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).
RESULTS_TABLE

The rows that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## 2. Running

The whole modulator at typical, trimmed at 27 C and run for 40 drive periods
at tau x0.9, 1.0 and 1.1, prints the three bitstream means (`mean_0p9`,
`mean_1p0`, `mean_1p1`):

```
make modulator
```

The tests of the measurement and trim code:

```
make test
```

Each bench runs alone at one corner with `make BENCH CORNER=tt` (sources,
noise, front_noise, cmloop, comparator, phase, baseline, modulator).
`make power255` runs the supply power with every trim code at 255 and records
it in `doc/records/power255.txt`.

## 3. Sign-off

The project needs `signoff`, its sign-off tool, installed on the machine
together with ngspice, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`.
`signoff run signoff/thorel.toml` runs every bench at every corner and holds
each figure to the specification's limits in `signoff/thorel.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.
`.ci/run` installs pytest, runs `make test` and `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## 4. Pins

The readout's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IBIAS | input | 10 uA sourced into the pin |
| XL, XR | analog | transducer tops |
| TL, TR | analog | Kelvin test pins of the sense nodes, for trimming |
| DRV, SNS, REF, CMPCLK | input | drive, sense, reference and comparator clocks |
| BS | output | bitstream, valid from the end of CMPCLK |
| TDL0..7, TDR0..7 | input | drive trims, code 128 nominal |
| TS1_0..7, TS2_0..7, TS3_0..7 | input | sense trims, code 128 nominal |

## 5. Files

| Path | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block; `core.spice` and `readout.spice` are the levels above |
| `benches/` | ngspice decks and the bench scripts of the whole readout |
| `rtl/phase_select.sv` | reference selection and sense polarity, run in ngspice through d_cosim |
| `thorel/` | bitstream, residual and trim code |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | design review, design notes and recorded runs |
| `signoff/` | sign-off configuration, locked limits and the pending list |
