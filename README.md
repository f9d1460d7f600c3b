# polar-gauge

polar-gauge is the temperature-sensing current generator of a SKY130 radio. It delivers a PTAT current of
2.5 uA and a reference current of 5 uA at 27 C, and the radio's sensor ADC converts their ratio into die
temperature. It runs from 1.62 to 1.98 V over -40 to 125 C. Start-up is reset-kicked: a power-on-reset pulse,
or the release of the test reset, pulls the two gate lines of the core for 2.3 to 4.7 us, the pull then fades
over a few microseconds, and no start-up branch draws current afterwards.

```
 VDD ─┬──────────── pg_mirrors: cascoded pfet_01v8_lvt on gate lines GP and GV, cascode bias, op-amp bias ───┐
      │   Mp1      Mp2      Mp3      Mpo         Mpa (21/20)        Mv       Mvo                            │
      │    │A       │B       │C       │IPO        └────── IREFO ──────│D───────┘                             │
      │    │        R1       │        │                             │                                      │
      │   Q1 2x    Q2 16x   Q3 1x     pg_testmux: IPO to IPTAT or TEST, IREFO to IREF or TEST            │
      │   pg_pnp_array (5x8 grid, centroid, dummies)      R2 to VSS (pg_res, 60-segment row)              │
      │   pg_ota_ptat: in+ B, in- A, out GP                pg_ota_veb: in+ D, in- C, out GV               │
      │   pg_chop: CHOP high crosses A and B at the op-amp's inputs and at Mp1 and Mp2                    │
 VDDS ┴── pg_por: trip at 1.40 V, kick on GP and GV, CLEAR to pg_ota_veb, RST hold, PORN ────────── VSSS ─┘
```

The ptat loop holds node A at node B, so the PTAT current is VT ln 8 / R1. The veb loop copies the emitter
voltage of Q3 across R2, and the reference is 21/20 of the PTAT current plus VEB / R2. Both resistors are
strings of one res_high_po unit, so their drift cancels in the ratio, and the ADC reads temperature through
the reciprocal two-point fit 1/T = A (IREF / IPTAT) + B.

## Results

Every figure below comes from the whole sign-off run `signoff run signoff/polar_gauge.toml`, made by `.ci/run` on
a fresh clone of commit dbdf2e9, the run the datasheet's tables come from. The drawn core cells (pg_pnp_array,
pg_ota_pair and pg_res) are simulated from their extracted layouts, capacitance only; every other block is its
schematic, with junction areas and estimated wire loads. Each output drives the ADC input of 10 kOhm into 0.6 V
with 2 pF at the pin. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high),
fast (ff, 1.98 V, 125 C, low), and two crossings kept from the crossings record, slow_rclow (ss, 1.62 V, -40 C,
low) and fast_rchigh (ff, 1.98 V, 125 C, high). Mismatch uses 30 fixed-seed samples (seeds 1 to 30). In the
source column, "extracted core" means the three drawn cells from their extracted layouts and the other blocks
from their schematics. The locked rows judge the static mode, CHOP held low.

| row | limit | worst | where | source |
|---|---|---|---|---|
| PTAT current, typical | 2.425 to 2.575 uA | 2.5148 uA | tt | extracted core |
| reference current, typical | 4.85 to 5.15 uA | 5.0514 uA | tt | extracted core |
| reference current, corners | 3.75 to 6.25 uA | 5.8914 uA (least 4.3712) | slow_rclow (fast_rchigh) | extracted core |
| PTAT current over absolute temperature | 7 to 10 nA/K | 10.156 nA/K (least 6.913), missed | slow_rclow (fast_rchigh) | extracted core |
| power | at most 120 uW | 65.2 uW | tt | extracted core |
| reference drift, box method | at most 150 ppm/C | 79.2 ppm/C | fast | extracted core |
| temperature error, reciprocal fit | at most 2 C | 1.319 C | fast_rchigh, 1.98 V | extracted core |
| reference mismatch, sigma over mean | at most 3 % | 0.52 % | slow, 30 samples | extracted core |
| settling 20 us after the ramp, both ramps | at most 1 % | 0.117 % | slow, -40 C, 10 us | extracted core |
| start-up path current once settled | at most 10 nA | 3.39 nA | slow, 125 C, 10 us | extracted core |
| final reference current of every start-up | 3.75 to 6.25 uA | 4.368 uA | slow, -40 C | extracted core |
| reference change from 1.62 to 1.98 V | at most 1 % | 0.029 % | fast | extracted core |
| test pin against its own output, 0.3 to 1.0 V | at most 1 % | 0.045 % | slow | extracted core |
| phase margin, ptat loop | at least 45 deg | 63.7 deg | fast_rchigh | extracted core |
| phase margin, veb loop | at least 45 deg | 68.9 deg | slow_rclow | extracted core |

Further rows of the same run:

| row | limit | worst | where | source |
|---|---|---|---|---|
| model ratio against the transistors, -40 to 125 C | at most 0.5 % | 0.0079 % | fast_rchigh | model against extracted core |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| setup and hold slack, 100 ns TCK, 5 % derate | at least 0 ns | 75.81 ns, 0.116 ns | ss 100 C and ff -40 C | routed controller |
| routing violations | 0 | 0 | detailed route | routed controller |
| test pin against its own output, with the controller | at most 1 % | 0.0011 % | slow, -40 C | extracted core, controller in d_cosim |
| reference settled 20 us after the release of RST | at most 1 % | 0.020 % | slow, 125 C | extracted core, controller in d_cosim |
| PTAT pair's delta VEB intercept, sigma | at most 0.2 mV | 0.152 mV | slow | pg_mirrors schematic |
| settling after a power-down (1 ms fall, 20 us off), both ramps | at most 1 % | 0.029 % | slow, -40 C, 10 us | extracted core |
| start-up path current after that power-down | at most 10 nA | 3.37 nA | slow, 125 C, 10 us | extracted core |

### Static and chopped mode

With CHOP running (50 kHz, 5 ns edges through 1 kOhm) the ptat loop's op-amp and the PTAT pair are chopped, and
the ADC integrates each output over whole CHOP periods. The same sign-off run judges both modes. The chopped
benches average over two whole periods and read the temperature error at five temperatures (-40, 0, 42.5, 85 and
125 C), the static tempco bench at fourteen.

| figure | limit | static | chopped | where |
|---|---|---|---|---|
| temperature error, reciprocal fit, no mismatch | at most 2 C | 1.221 to 1.319 C | 1.213 to 1.327 C | every corner, 1.62 and 1.98 V |
| with the fixed curvature term, no mismatch | at most 0.3 C | 0.068 to 0.129 C | 0.069 to 0.136 C | every corner, 1.62 and 1.98 V |
| temperature error, sigma over 30 samples | 0.35 C static, 0.2 C chopped | 0.223 C | 0.138 C | slow, 1.62 V |
| every sample, reciprocal fit | at most 2 C | 1.648 C | - | slow, 1.62 V |
| every sample, with the fixed term | at most 1 C | 0.438 C | 0.316 C | slow, 1.62 V |
| ptat loop offset, sigma over 30 samples | 0.65 mV static, 0.05 mV chopped | 0.250 mV (op-amp alone, unity gain) | 0.026 mV (loop's V(B) - V(A), period average) | slow |
| ptat loop offset, every sample | at most 0.1 mV chopped | - | 0.084 mV | slow, 1.62 V |
| output ripple, peak to peak over one period | at most 10 % | - | 5.84 % (PTAT), 4.25 % (reference) | slow, 30 samples |
| settling 20 us after the ramp, both ramps | at most 1 % | 0.117 % (30 samples) | 0.0027 % of the period average (nominal) | slow, -40 and 125 C |
| start-up path current once settled | at most 10 nA | 3.39 nA (30 samples) | 2.51 nA, period average (nominal) | slow, -40 and 125 C |
| reference current after power-up | 3.75 to 6.25 uA | 4.371 to 5.891 uA | 4.372 to 5.891 uA | every corner |
| supply current added by the chopper | at most 0.3 uA | - | 0.026 uA | tt, nominal |
| model ratio against the transistors, -40 to 125 C | at most 0.5 % | 0.0013 % | 0.0028 % | tt |
| model sigma at slow, 1.62 V (500 samples), against the transistors' | within 0.05 C | 0.220 against 0.184 C | 0.157 against 0.137 C | `make yield`, commit e993e1b |

CHOP held high is the other static state and a whole loop too: its reference current after power-up lies in
4.371 to 5.891 uA, the ptat loop's gain at 100 Hz is positive (661 to 1260) at every corner with CHOP low and
high, and its phase margins are 63.7 to 99.0 deg (ptat) and 68.9 to 87.6 deg (veb).

The PTAT slope misses its window only at the two kept crossings, where the resistors go against the
transistors, and stands in `signoff/pending` with its analysis in the design notes. The stretch rows are missed:
the drift is 77 to 79 ppm/C against 60, and the temperature error 1.22 to 1.32 C against 1 C. Each drawn cell also
signs off alone (`signoff run signoff/CELL.toml`: zero DRC errors, an LVS match and one row). The datasheet,
`doc/datasheet.rst`, gives every characteristic with its minimum, typical and maximum over the corners and the
main curves.

The Miller clear on the veb op-amp (see the design notes, section Start-up) adds a device and so is a new
mismatch draw. On it the start-up rows, the power-down rows among them, hold on the CI draw and on `signoff sim
--seed` 2 to 4, and the reference mismatch and op-amp offset rows on seeds 2 to 5 (record in `doc/draws.rst`,
extracted core). Over those draws the least dip after the kick is 68.4 %, the largest settling error from zero
0.204 % and after the power-down 0.040 %, against 50 % and 1 %. Seed 5 of the startup bench was not run, and on
seed 3 four of the 120 power-down runs timed out while the machine was loaded, so that draw gives those two rows no
value (the other 116 read at most 0.042 % and 3.35 nA). The tempco, chopped, mirrors and por rows hold on the CI draw of the
present circuit, and on all five draws of the circuit before the clear (the record as made at commit 3a96cb1, and
at 33b6d9c for the por rows): there the temperature error spreads 0.193 to 0.274 C sigma in static mode and 0.126
to 0.167 C chopped at slow and 1.62 V, with the fixed curvature term every sample lies within 0.730 C static and
0.403 C chopped, the chopped mode's averaged V(B) - V(A) stays within 0.084 mV and its ripple within 7.22 % peak
to peak. The clear moved the tempco, chopped and mirrors rows' CI-draw figures by less than 0.001 C, 0.001 mV
and 0.01 %, and lengthened the power-up kick by about 0.02 us (3.179 to 3.553 us at tt), since CLEAR now carries
the switch's gate and its wire.

The yield record (`make yield`, `doc/yield.rst`) and the transistor runs it is judged against (`make
tempco-mismatch`, `doc/tempco_mismatch.rst`) were made on the circuit of commit e993e1b, which lacks the 1 pF
filter on the op-amp bias that came after it, and have not been run again. The design notes take the spread
apart term by term and give the attempts.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.62 to 1.98 V |
| VDDS, VSSS | supply | start-up path only, tied to VDD and VSS outside the IP |
| IPTAT | output | PTAT current into the ADC input (about 0.6 V) |
| IREF | output | reference current into the ADC input |
| TEST | output | tester pin, 0.3 to 1.0 V |
| TM_PTAT | input | 1 routes the PTAT current to TEST |
| TM_REF | input | 1 routes the reference current to TEST |
| RST | input | 1 holds the core off; its falling edge fires the kick |
| PORN | output | low until the power-up pulse has ended, resets the test controller |
| CHOP | input | chopper clock from the radio, 10 to 50 kHz; held low or high the core is static |

The test-mode controller `rtl/pg_test_ctrl.sv` takes TCK, TDI, TLD, TRST_N and PORN and drives TM_PTAT, TM_REF
and RST; its word format and modes are in the datasheet.

## Use

The project needs ngspice, OpenVAF, Magic, Netgen and KLayout with the SKY130 PDK under `$PDK_ROOT`, Icarus
Verilog, Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with `venv`, GNU make, patch, and
`signoff`, the project's sign-off tool. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make function      # the main job: power-up from zero and the output currents at typical
    make test          # the tests of the measurement module and the model's fit

`make layout` draws the core into `build/layout`, `make model` compiles the Verilog-A model into
`build/polar_gauge.osdi`, `make cosim` compiles the controller for ngspice's d_cosim, `make ctrl` runs the
controller's Icarus testbench, and `make flow` takes the controller through the stock OpenROAD flow into
`build/flow`. The sign-off reads all of these, so they come before `make signoff`, which runs the whole
sign-off. `make devices` runs the single-device threshold check, `make plots` redraws the curves from the last
sign-off run, `make layout-plot` redraws `doc/core_layout.png`, `make curvature` derives the readout's fixed
curvature coefficient from the typical tempco run, and `make budget` takes the temperature error over 30 mismatch
samples apart term by term (`BUDGET_CORNER`, `BUDGET_SEED`, `BUDGET_SAMPLES`) in a configuration of its own,
`model/budget.toml`, where pg_mirrors stays a schematic so that its devices' currents can be read. Six records
run outside CI and write their pages into `doc/`: `make crossings` runs each block's shortest bench at the
crossings of the ranges, `make brownout` takes the circuit through supply dips, `make powercycle` powers it up
after supply falls of 1 us to 1 ms and off times of 20 us to 5 ms, `make draws` runs every sampled
row on the draw that CI runs and on `--seed` 2 to 5 (`DRAW_SEEDS`, `DRAW_BENCHES`), `make tempco-mismatch` sets
the tempco bench's 30 mismatch samples (in `model/budget.toml`), and a second draw of 30, beside the model, and
`make yield` gives the temperature error of 500 model samples over mismatch against those transistor runs, so it
runs after `make tempco-mismatch`. `.ci/run` installs what it uses, runs `make test` and `make function`, builds
the layout, model, co-simulation, controller bench and flow, and runs `signoff run` on every configuration in
`signoff/`.

## Contents

| path | content |
|---|---|
| `spice/` | one subcircuit a block; `pg_res.spice` is written by `gen_pg_res.py` |
| `rtl/pg_test_ctrl.sv` | the test-mode controller |
| `model/` | the Verilog-A model, its fit, the model bench and the scripts of the yield records |
| `flow/` | the controller's flow configuration, constraints and the script that reads its reports |
| `layout/core.tcl` | the Magic script that draws pg_pnp_array, pg_ota_pair and pg_res from the PDK's device generators |
| `benches/` | one ngspice deck a bench, the co-simulation wrapper of the controller; `devices/` holds the device check |
| `measure/pgmeasure.py` | settling, start-up path, box drift and two-point fits, run after the decks |
| `tests/` | pytest cases of known answer, their inputs in `tests/cases/`, planted faults in `tests/faults/`, the controller's testbench in `tests/ctrl/` |
| `signoff/` | the models configuration, one analog configuration a drawn cell, the locked limits and the pending list |
| `crossings/` | the scripts behind `make crossings`, `make brownout` and `make powercycle`, which write scratch configurations into `build/` |
| `doc/` | datasheet, design notes, design review, the crossings, supply-dip, power-down, mismatch-draw and yield records, plots and their scripts |
