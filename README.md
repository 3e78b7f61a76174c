# punch-buffer

punch-buffer is a duty-cycled unity-gain buffer that drives the 4 pF sampling
capacitor of a 10-bit SAR ADC from a high-impedance sensor node. It is built on
the SKY130 PDK from nfet_01v8_lvt, nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, for a supply of 1.62 to 1.98 V and -40 to 85 C. It sleeps between
conversions with no bias current and no reference to wake, and it must settle
to within 1 mV of its final value within 2 us of the enable edge.

The first stage is a self-biased differential pair of low-threshold NMOS
devices. Its tail gate is the gate node of the PMOS load mirror, so the stage
sets its own current and needs no reference. A PMOS common-source stage with a
series RC Miller network follows. Its sink M7 mirrors the branch current of a
half-size replica of the first stage whose inputs are both at IN, so the gate of
M7 carries no differential signal and needs no filter. A start-up kick and
power-down switches complete the buffer, and the enable is a pin with no logic
behind it.

## Block diagram

```
      VDD ────┬─────────────┬──────────────────────────────┐
              │             │                              │
         M3 (diode) ═gate═ M4                        M6 (gate STG1)
              │             │                              │
      BIAS ●──┤     STG1 ●──┼──── Rz ──── Cc ──────────────● OUT ──► ADC 4 pF
              │             │                              │
  OUT ─► gate M1        gate M2 ◄─ IN                      │
              │             │                              │
              └──── CS ─────┘                              │
                    │                                      │
              M5 (gate BIAS)                        M7 (gate G7)
                    │ TAIL                                 │ SINK
              footer (EN)                           footer (EN)
                    │                                      │
      VSS ──────────┴──────────────────────────────────────┘

  replica (IN on both inputs) ── BIASR ── M8 ── G7 ── M9 (diode)    bias of M7
  pb_kick:  KICK after EN rises, joins STG1 to BIAS, brief pull-down on BIAS
  pb_sleep: pull-ups on BIAS, BIASR and STG1, footers, OUT held at VPRE
```

| Block | File | Contents |
|---|---|---|
| `punch_buffer` | `netlist/punch_buffer.spice` | top level, wiring only |
| `pb_core` | `netlist/pb_core.spice` | pair, mirror, tail, output stage, bias replica and M7 mirror, Miller network |
| `pb_sleep` | `netlist/pb_sleep.spice` | enable inverters, pull-ups, footers, output hold |
| `pb_kick` | `netlist/pb_kick.spice` | one-shot KICK, STG1 to BIAS switch, BIAS pull-down |

## Pins

| Pin | Direction | Range | Note |
|---|---|---|---|
| IN | input | 0.9 to 1.2 V | sensor node, source impedance up to 10 kOhm |
| OUT | output | 0.9 to 1.2 V | 4 pF ADC sampling capacitance, held at VPRE while EN is low |
| EN | input | 0 or VDD | active high, CMOS levels, edges of a few ns |
| VPRE | input | 0.9 V | precharge level, driven by the system |
| VDD, VSS | supply | 1.62 to 1.98 V | |

EN must stay low for at least 20 ns between conversions, so that the KICK
timing capacitor is emptied and the next wake-up gets a full KICK. The convert
testbench sleeps for exactly 20 ns between its conversions.

## Results

The table below was copied from `spec/table.md` of
`signoff run signoff/punch_buffer.toml` on commit f730ba8. Every figure is from
the schematic, with estimated wire loads, at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V,
85 C, low resistors and capacitors). No figure is from an extracted layout,
and the Verilog-A model does not exist yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from enable to within 1 mV of final value, 1.05 V input | at most 2 | 0.65361 | us | ss_cold | 0.42882 | 0.65361 | met on the schematic |
| DC open-loop gain | at least 66 | 71.389 | dB | ff_hot vcm=1.05 | 71.389 | 75.377 | met on the schematic |
| Phase margin in unity gain with 4 pF load | at least 55 | 70.13 | deg | ss_cold vcm=1.2 | 70.13 | 94.3 | met on the schematic |
| Untrimmed input offset sigma, typical corner, mismatch | at most 4 | 2.6085 | mV | tt, sigma of 30 samples | 2.6085 | 2.6085 | met on the schematic |
| CMRR at DC, common mode 0.9 to 1.2 V | at least 46 | 47.976 | dB | ss_cold vcm=1.2 | 47.976 | 109.11 | met on the schematic |
| Active supply current | at most 120 | 82.338 | uA | tt | 82.338 | 82.338 | met on the schematic |
| Power-down current, fast corner, 1.98 V, 85 C | at most 200 | 0.91004 | nA | ff_hot | 0.91004 | 0.91004 | met on the schematic |
| Output error at the sampling instant, three conversions, typical corner | at most 3 | 0.3567 | mV | tt | 0.3567 | 0.3567 | met on the schematic |
| Output error at the sampling instant, three conversions | at most 3 | 1.1401 | mV | ff_hot | 0.3567 | 1.1401 | met on the schematic |
| Output error 5 us after a supply ramp, enable high | at most 3 | 0.636 | mV | ff_hot tramp=1e-06 | 0.061 | 0.636 | met on the schematic |
| Model wake-up time against the transistors | at most 15 |  | % |  |  |  | not measured |
| Wake-up in 1 us or less | at most 1 | 0.65361 | us | ss_cold | 0.42882 | 0.65361 | met on the schematic (stretch) |
| PSRR+ at 100 kHz | at least 30 | 21.209 | dB | ss_cold vcm=1.05 | 21.209 | 34.361 | missed on the schematic (stretch) |

The PSRR+ stretch row is missed at ss_cold. The model row is open, and it
stands in `signoff/pending` with the parts not built yet.

![Wake-up at tt](doc/wake_tt.png)

The plot shows the wake-up at tt from the same commit (`make sim`). OUT is
held at VPRE until KICK ends, then slews to the 1.05 V input and enters the
1 mV band 0.48 us after the EN edge.

## Use

You need ngspice, the sky130A PDK under `$PDK_ROOT`, GNU make, Python 3 with
the packages in `requirements.txt`, and the `signoff` command. `signoff` is the
sign-off tool of this project. It runs the testbenches at the corners and holds
every figure to the specification, and only a run whose last line reads
SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs the wake-up testbench at tt, prints the wake-up time and writes `build/wake_tt.png` |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make op` | runs the three operating-point runs at every corner and records them in `doc/` |
| `make layout` | draws pb_core into `build/layout/pb_core.gds` |
| `make layout-png` | draws pb_core and writes its picture to `doc/pb_core_layout.png` |

Continuous integration runs `bash .ci/run`, which installs the pinned Python
packages and calls `make test`.

## Verification

The testbenches are plain ngspice decks in `bench/`. Each feeds IN through
10 kOhm, drives EN with 2 ns edges through 200 Ohm, holds VPRE at 0.9 V and
loads OUT with 4 pF. The wake-up time is read from the raw file of the wake
testbench by `meas/wake.py`. Loop gain and phase margin come from a
double-injection probe placed between OUT, with its load, and the INM input of
the core, inside the closed follower.

| Testbench | Measures |
|---|---|
| `wake` | wake-up time from the EN edge to the last exit from the 1 mV band at the input `vin`, active supply current, minimum of OUT after the edge, error of G7 at the KICK release and 2 us after the edge |
| `ac` | DC loop gain, unity-gain frequency, phase margin, CMRR at DC and PSRR+ at 100 kHz, at the common mode `vcm` |
| `offset` | follower output minus input at 1.05 V, one mismatch sample a run |
| `sleep` | average supply current with EN low, from a transient |
| `convert` | three conversions at 1.2, 0.9 and 1.05 V, each from sleep, output sampled 2 us after EN, lowest output |
| `startup` | output error 5 us after a supply ramp of `tramp` with EN tied high |

## Layout

pb_core is drawn by `layout/pb_core.py`, a klayout.db script run with the
Python of `$PYTHON_EXE`, which has the klayout module. Every device size and
unit count is in the table at the top of the script, and the rows are redrawn
from it. The drawn core measures 121.1 x 74.3 um.

![pb_core layout](doc/pb_core_layout.png)

The input pair is a common-centroid array of four units a side in two rows,
M1 M2 M2 M1 over M2 M1 M1 M2, with the replica pair MR1 in a third row. The
PMOS devices share one finger width of 8 um and the mirror length, in one
N-well tied to VDD. M3 and M4 are interdigitated in one row with MR3 and M8
beside them, and M6 fills the rows above. M5, MR5, M7 and M9 are placed in the
bottom row. Every row has a dummy at each end, whose gate and strips are tied
to the net at the row end, so it carries no current and LVS drops it. The
substrate is tapped to VSS alone. Each net runs in metal 2 to a metal 3 trunk
right of the rows, and the ports are labelled on their trunks. Rz and the two
MIM capacitors of Cc are placed at the right, with the top plates on ZERO.

A straight res_high_po segment of W = 0.35 um is extracted as
`sky130_fd_pr__res_high_po_0p35`, with `l` equal to the drawn body and no `w`.
The netlist uses that model and length for Rz, which is then simulated as
drawn. Note that each segment adds its own head resistance, and an Rz drawn in
two segments must be two instances in the netlist as well.

`signoff run signoff/pb_core.toml` checks the layout with both DRC decks, LVS,
the extraction and the planted layout fault.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`,
which `make test` prints. The design review of the plan is kept in
`doc/design_review.rst`, and design failures met on the way in
`doc/failures.rst`.
