# punch-buffer

punch-buffer is a duty-cycled unity-gain buffer that drives the 4 pF sampling
capacitor of a 10-bit SAR ADC from a high-impedance sensor node. It is built on
the SKY130 PDK from nfet_01v8_lvt, nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po (its width-specific res_high_po_0p35 at W = 0.35 um), for a
supply of 1.62 to 1.98 V and -40 to 85 C. It sleeps between conversions with
no bias current and no reference to wake, and it must settle to within 1 mV of
its final value within 2 us of the enable edge.

The first stage is a self-biased differential pair of low-threshold NMOS
devices. Its tail gate is the gate node of the PMOS load mirror, so the stage
sets its own current and needs no reference. A PMOS common-source stage with a
series RC Miller network follows. Its sink M7 mirrors the branch current of a
half-size replica of the first stage whose inputs are both at OUT, so the gate
of M7 carries no differential signal. The replica is gated from OUT rather than
IN, so that its channel charge is not drawn from the sensor when the buffer
wakes, and M7's gate G7 is fed from the sink mirror's diode through an RC
filter of about 0.1 us, which keeps the replica path's noise off OUT and is
bypassed while KICK lasts. A start-up kick and power-down switches complete
the buffer, with a charge balance on IN that returns the input device's
channel charge to the sensor, and the enable is a pin with no logic behind
it. Since the buffer
contains no logic, it has no logic testbench, no reset test in Icarus and no
OpenROAD flow.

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

  replica (OUT on both inputs) ─ BIASR ── M8 ── G9 (M9 diode) ── Rf, Cf ── G7   bias of M7
  pb_kick:  KICK after EN rises, joins STG1 to BIAS and BIASR to STG1, tapered pull-down
            of BIAS and STG1, G7 lifted before M6 conducts, DONE at the end of the ramp
  pb_sleep: pull-ups on BIAS, BIASR and STG1, footers, OUT held at VPRE until DONE,
            charge balance on IN
```

| Block | File | Contents |
|---|---|---|
| `punch_buffer` | `netlist/punch_buffer.spice` | top level, wiring only |
| `pb_core` | `netlist/pb_core.spice` | pair, mirror, tail, output stage, bias replica and M7 mirror, Miller network |
| `pb_sleep` | `netlist/pb_sleep.spice` | enable inverters, pull-ups, footers, output hold |
| `pb_kick` | `netlist/pb_kick.spice` | one-shot KICK, STG1 and BIASR to BIAS switches, BIAS pull-down |

## Pins

| Pin | Direction | Range | Note |
|---|---|---|---|
| IN | input | 0.9 to 1.2 V | sensor node; at most 32 fC drawn over a wake or a sleep entry at 0.9 to 1.2 V at the sign-off corners, and up to 37.2 fC at sf, 1.62 V, -40 C (crossing record) |
| OUT | output | 0.9 to 1.2 V | 4 pF ADC sampling capacitance, held at VPRE while EN is low |
| EN | input | 0 or VDD | active high, CMOS levels, edges of a few ns; low for at least 20 ns, and up to 0.9 us for OUT to return to VPRE |
| VPRE | input | 0.9 V | precharge level, driven through up to 1 kOhm with 10 pF; see the datasheet for its charge |
| VDD, VSS | supply | 1.62 to 1.98 V | |

EN must stay low for at least 20 ns between conversions, so that the KICK
timing capacitor is emptied and the next wake-up gets a full KICK. The convert
testbench sleeps for exactly 20 ns between its conversions. After EN falls,
OUT needs up to 0.9 us behind the VPRE drive above to return within 1 mV of
VPRE, so after a shorter sleep the next wake-up starts above VPRE. The
function rows hold after 20 ns sleeps, but the excursion row is judged after
a long sleep (see the datasheet).

## Results

The table below was copied from `spec/table.md` of
`signoff run signoff/punch_buffer.toml` on commit ce6990c, in the run of
`.ci/run` on a fresh clone, which ends in
SIGNOFF PASS. Every block, pb_core, pb_sleep and pb_kick, is simulated from
its own drawn layout, extracted with capacitance, and the top-level netlist
joins them. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high
resistors and capacitors), ff_hot (1.98 V, 85 C, low resistors and
capacitors) and ss_cold_low (ss, 1.62 V, -40 C, low resistors and
capacitors), the slowest slow cold crossing, where the mismatch rows run. The
rows from the mismatch wake-up on are the project's own, and the last five
are those of the 12-bit mode that do not depend on the offset trim: the
wake-up to half a 12-bit LSB, the output noise, the sensor error and the
spread of the untrimmed static error.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from enable to within 1 mV of final value, input 0.9 to 1.2 V | at most 2 | 1.5299 | us | ss_cold vin=0.9 | 0.7422 | 1.5299 | met |
| DC open-loop gain, common mode 0.9 to 1.2 V | at least 66 | 67.382 | dB | ff_hot vcm=1.2 | 67.382 | 74.499 | met |
| Phase margin in unity gain with 4 pF load | at least 55 | 64.219 | deg | ss_cold_low vcm=1.05 | 64.219 | 83.239 | met |
| Untrimmed input offset sigma, typical corner, mismatch | at most 4 | 3.1418 | mV | tt, sigma of 30 samples | 3.1418 | 3.1418 | met |
| CMRR at DC, common mode 0.9 to 1.2 V | at least 46 | 60.484 | dB | ss_cold_low vcm=1.2 | 60.484 | 113.96 | met |
| Active supply current | at most 120 | 84.313 | uA | tt | 84.313 | 84.313 | met |
| Power-down current, fast corner, 1.98 V, 85 C | at most 200 | 5.3564 | nA | ff_hot | 5.3564 | 5.3564 | met |
| Output error at the sampling instant, three conversions, typical corner | at most 3 | 0.042 | mV | tt | 0.042 | 0.042 | met |
| Output error at the sampling instant, three conversions | at most 3 | 0.1 | mV | ss_cold | 0.042 | 0.1 | met |
| Output error 5 us after a supply ramp, enable high | at most 3 | 0.086 | mV | ss_cold_low tramp=1e-06 | 0.003 | 0.086 | met |
| Model wake-up time against the transistors | at most 15 | 6.7016 | % | ss_cold_low | 0.46513 | 6.7016 | met |
| Wake-up in 1 us or less, input 0.9 to 1.2 V | at most 1 | 1.5299 | us | ss_cold vin=0.9 | 0.7422 | 1.5299 | missed (stretch) |
| PSRR+ at 100 kHz, common mode 0.9 to 1.2 V | at least 30 | 22.732 | dB | ss_cold vcm=0.9 | 22.732 | 26.91 | missed (stretch) |
| Wake-up with mismatch, input 0.9 to 1.2 V | at most 2 | 1.418 | us | ss_cold_low vin=1.2 sample 10 | 1.1377 | 1.418 | met |
| Excursion of the output outside the band from VPRE to its final value, from the end of KICK | at most 20 | 15.205 | mV | ff_hot vin=0.9 | 0.55261 | 15.205 | met |
| Largest running charge through VPRE within 2 us of the enable edge | at most 4 | 3.7652 | pC | ss_cold vin=0.9 | 1.6227 | 3.7652 | met |
| Lowest output from the first enable edge, three conversions | at least 0.75 | 0.84635 | V | ss_cold | 0.84635 | 0.85854 | met |
| Charge through the IN pin over a wake and over a sleep entry, sensor behind 100 kOhm with 10 pF | at most 50 | 31.474 | fC | ss_cold_low vsense=1.2 | 17.6 | 31.474 | met |
| Sensor node error at the sampling instant, five conversions behind 100 kOhm with 10 pF | at most 0.5 | 0.1512 | mV | ss_cold vsense=0.9 | 0.002 | 0.1512 | met |
| Height of the output above VPRE from the enable edge to the end of KICK | at most 20 | 16.851 | mV | ff_hot vin=1.2 | 7.196 | 16.851 | met |
| Height of the output above VPRE while KICK lasts, with mismatch | at most 20 | 14.609 | mV | ss_cold_low vin=1.2 sample 4 | 6.9944 | 14.609 | met |
| Excursion of the output from the end of KICK, with mismatch | at most 20 | 19.077 | mV | ss_cold_low vin=0.9 sample 7 | 1.1707 | 19.077 | met |
| Lowest gate drive of the output hold from the enable edge to the end of KICK, no glitch below 90 % of the lowest supply | at least 1.45 | 1.5871 | V | ss_cold_low | 1.5871 | 1.9362 | met |
| Wake-up from enable to within 0.22 mV (half a 12-bit LSB) of final value | at most 2 | 1.8758 | us | ss_cold vin=0.9 | 0.90389 | 1.8758 | met |
| Wake-up to within 0.22 mV with mismatch | at most 2 | 1.8102 | us | ss_cold_low vin=0.9 sample 3 | 1.2739 | 1.8102 | met |
| Output noise estimate of the active follower, 1 Hz to 1 GHz, from .noise | at most 150 | 149.01 | uV | ff_hot | 101.7 | 149.01 | met |
| Sensor node error at the sampling instant behind 100 kOhm with 10 pF, within half a 12-bit LSB | at most 0.22 | 0.1512 | mV | ss_cold vsense=0.9 | 0.002 | 0.1512 | met |
| Spread of the untrimmed static error OUT - IN over inputs of 0.9, 1.05 and 1.2 V | at most 0.11 | 0.10762 | mV | ss_cold_low | 0.046468 | 0.10762 | met |

The rows of the sensor testbench above, the IN charge and both sensor error
rows, come from the three blocks joined without the wires between them. On
the drawn macro, extracted flat with those wires, the sensor error fails the
0.22 mV of the 12-bit row at ss_cold with IN at 0.9 V, where it reads
0.255 mV (sensor testbench, `signoff sim` on commit 5c4056c), and the 0.5 mV
row holds.

Every locked row is met at every sign-off corner and input, the model row
too: the model's wake-up differs from the transistors' by 0.5 % at tt, 4.5 %
at ss_cold, 1.2 % at ff_hot and 6.7 % at ss_cold_low. Both stretch rows are
missed: the wake-up reads 1.53 us at ss_cold with IN at 0.9 V against 1 us,
since KICK lasts about 0.8 us there, and PSRR+ 22.7 dB at ss_cold against
30 dB. They gate nothing and are listed in `signoff/pending`. Three project
rows are met with little margin, because they pull against each other: the
output noise (149.0 uV at ff_hot against 150 uV) and VPRE's charge (3.77 pC
at ss_cold against 4 pC) bound the Miller capacitor from both sides, and the
excursion under mismatch (19.1 mV against 20 mV) bounds the pull-down of the
kick against OUT's rise during KICK at ff_hot (16.9 mV against 20 mV).

The sign-off run of the whole buffer ends as follows; the lines marked N/A
and the notes of the spec item other than the two stretch rows are left out
here:

```
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         26 of 26 items passed, 393 s
        note: stretch row wake_time_stretch, missed: 1.529932 us (at most 1) at ss_cold vin=0.9; 12 values from 0.7422 to 1.5299, 10 outside
        note: stretch row psrr_100k, missed: 22.73233 dB (at least 30) at ss_cold vcm=0.9; 12 values from 22.732 to 26.91, 12 outside
PASS  faults       4 of 4 items passed, 310 s
SIGNOFF PASS punch_buffer: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

`signoff run signoff/pb_macro.toml` in the same run ends in SIGNOFF PASS: zero DRC errors in KLayout's deck and
Magic's for the macro and each block, LVS matches for all four, the LEF
check, the planted missing wire caught by LVS, and the locked wake row on the
whole buffer extracted flat from the macro, with the wires between the
blocks:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up from enable to within 1 mV of final value, input 0.9 to 1.2 V, whole buffer drawn and extracted | at most 2 | 1.6562 | us | ss_cold vin=1.2 | 0.73843 | 1.6562 | met |

`signoff run signoff/pb_core.toml` on the same commit ends in SIGNOFF PASS:
zero DRC errors, an LVS match, the planted layout fault caught, and this row
on the extracted core alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the extracted amplifier and compensation core | at least 66 | 68.557 | dB | ff_hot vcm=1.05 | 68.557 | 73.675 | met |

![Wake-up at tt, ss_cold and ff_hot](doc/datasheet_wake.png)

The plot shows the wake-up at tt, ss_cold and ff_hot, transistors and model,
from the model testbench of the sign-off run on commit ce6990c (`make
datasheet`), every block extracted. OUT is held at VPRE until KICK ends, then
rises to the 1.05 V input and enters the 1 mV band 1.34 us after the EN edge
at tt. While KICK lasts the transistors' OUT dips as the Miller capacitor
recharges through the hold, where the model's rises a little: the model does
not fit OUT during KICK, only the state at its end.

![OUT, IN and VPRE over the slowest wake-up](doc/datasheet_pins.png)

The second plot shows OUT, the IN pin behind 10 kOhm and the VPRE pin behind
1 kOhm with 10 pF over the slowest wake-up of the same run, at ss_cold with
IN at 0.9 V.

Outside these corners, `make corners` runs the wake, ac, sleep, convert,
sensor, static, noise and follower operating-point testbenches at thirteen
more corners, 20 mismatch samples of the wake-up at two slow corners over its
three inputs and 300 offset samples at tt, every block extracted, and records
every figure in `doc/crossings.rst` (run on commit fd71863). VPRE's charge
stays within 4 pC at every crossing, 3.77 pC at most, and the slowest
mismatch sample wakes in 1.77 us. `make cmrr` compares the CMRR equation of
the self-biased stage with the ac testbench in `doc/cmrr.rst`, every block
extracted (run on commit 5867961); they agree within 0.8 dB. Some design
targets are missed at the crossings, all listed in `signoff/pending`: at
1.62 V with IN at 1.2 V, where the pair is pushed toward triode, the loop gain
reads 54.7 dB at sf, -40 C and 65.96 dB at ff, 85 C against 66 dB, the CMRR
34.3 dB at sf, -40 C against 46 dB, and the static spread 0.77 mV there. The
loop gain also fails 66 dB at ff, 1.62 V, -40 C with IN at 1.2 V, where the ac
testbench reads 64.8 dB (`signoff sim` on commit 5c4056c, every block
extracted). OUT rises 22.9 mV above VPRE during KICK at ss, 85 C, and the
sensor error reads up to 0.36 mV at fs corners and 0.25 mV at ff, 85 C with
high passives. The wake-up to 0.22 mV fails 2 us at 85 C with high passives
at ss, tt and fs, and at ff with 1.62 V: on the macro extracted flat with IN
at 1.05 V it reads 2.21 us at ss, 1.62 V, 2.25 us at fs, 1.62 V, 2.07 to
2.10 us at tt and 2.01 us at ff, 1.62 V (wake testbench, `signoff sim` on
commit 5c4056c), where the 1 mV row holds. Over the 20 mismatch samples the
excursion after KICK reaches 22.5 mV at ss_cold_low. The 300 offset samples
give a sigma of 3.23 mV, from -9.9 to +8.5 mV. The bias at the end of KICK is
missed as before: G7 lands within 3 mV of its level at tt, ss_cold and
ff_hot, but 9.8 mV off at ss_cold_low, and up to 51 mV off over the mismatch
samples there. The attempts are in `doc/failures.rst`.

## Use

You need ngspice, the sky130A PDK under `$PDK_ROOT`, GNU make, Python 3 with
the packages in `requirements.txt`, and the `signoff` command. `signoff` is the
sign-off tool of this project. It runs the testbenches at the corners and holds
every figure to the specification, and only a run whose last line reads
SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make sim` | runs one wake-up at tt with IN at 1.05 V, without the mismatch samples, prints its figures and writes `build/wake_tt.png` (about 20 s) |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make op` | runs the three operating-point runs at tt, ss_cold and ff_hot and records them in `doc/` |
| `make layout` | draws pb_core, pb_sleep and pb_kick into `build/layout/`, places them into the macro `build/layout/punch_buffer.gds` and writes its LEF `build/layout/punch_buffer.lef` |
| `make layout-png` | draws the layouts and writes the pictures of pb_core and of the macro to `doc/` |
| `make corners` | runs the wake, ac, sleep, convert, sensor, static, noise and follower operating-point testbenches at the sign-off and crossing corners, with 20 mismatch samples of the wake-up at two slow ones over its three inputs and 300 offset samples at tt, and records them in `doc/crossings.rst` (more than an hour, outside CI) |
| `make cmrr` | compares the CMRR equation with the ac testbench at six corners, every block extracted, and records it in `doc/cmrr.rst` |
| `make model` | compiles `model/punch_buffer.va` with OpenVAF into `build/model/punch_buffer.osdi` |
| `make noise` | runs the noise testbench at tt, ss_cold and ff_hot and records the output noise estimate in `doc/noise.rst` |
| `make datasheet` | writes the tables and figures of `doc/datasheet.rst` from the sign-off runs already in `build/signoff/` |
| `make conversions` | fits the model at tt, ss_cold, ff_hot and ss_cold_low, runs it through 1000 duty-cycled conversions at each and records the error at the sampling instant in `doc/conversions.rst` (about 8 minutes, outside CI) |

Continuous integration runs `bash .ci/run`, which installs the pinned Python
packages and calls `make test`. `make test` draws the layouts first, because the
sign-off runs read their GDS.

## Verification

The testbenches are plain ngspice decks in `bench/`. Each drives EN with 2 ns
edges through 200 Ohm, drives VPRE at 0.9 V through 1 kOhm with 10 pF to
ground, as a system does, and loads OUT with 4 pF. All but `sensor` feed IN
through 10 kOhm; `sensor` feeds it from 1.05 V through 100 kOhm with 10 pF on
the node. Where a testbench reads a pin current, a 0 V source is placed on its
side of the pin. The wake-up time, OUT's excursion and VPRE's charge are read
from the raw file of the wake testbench by `meas/wake.py`. Each charge figure
is the largest magnitude that the running integral of the pin current reaches
over its window, so charge that is drawn and later returned still counts.
Loop gain and phase margin come from a double-injection probe placed between
OUT, with its load, and the INM input of the core, inside the closed follower.

| Testbench | Measures |
|---|---|
| `wake` | wake-up time from the EN edge to the last exit from the 1 mV band and from the 0.22 mV band at the input `vin`, active supply current, minimum of OUT after the edge, OUT's greatest height above its level before the edge (VPRE) until KICK ends, the lowest gate drive of the output hold until KICK ends, errors of BIASR and G7 at the KICK release and of G7 2 us after the edge, OUT's largest excursion from the KICK release on outside the band from VPRE to its final value, and VPRE's charge within 2 us of the edge |
| `ac` | DC loop gain, unity-gain frequency, phase margin, CMRR at DC and PSRR+ at 100 kHz, at the common mode `vcm` |
| `offset` | follower output minus input at 1.05 V, one mismatch sample a run |
| `sleep` | average supply current with EN low, from a transient |
| `convert` | three conversions at 1.2, 0.9 and 1.05 V, each from sleep, output sampled 2 us after EN, lowest output |
| `vpre` | one conversion at 1.2 V, largest running charge through the VPRE pin over the wake and over the sleep entry, peak VPRE current, and the time that OUT needs after EN falls to return within 1 mV of VPRE |
| `sensor` | five conversions with IN behind 100 kOhm and 10 pF from the level `vsense` and VPRE behind 1 kOhm and 10 pF, largest running charge through the IN pin over each wake and each sleep entry, sensor node and OUT error at each sampling instant |
| `static` | follower output minus input at 0.9, 1.05 and 1.2 V from operating points, and their spread |
| `noise` | .noise of the active follower from 1 Hz to 1 GHz, integrated output noise estimate (`meas/noise.py`) |
| `startup` | output error 5 us after a supply ramp of `tramp` with EN tied high |
| `core_ac` | open-loop gain of pb_core alone at `vcm`, closed at DC only, with kit footers and the 4 pF load |
| `op_follower` | STG1 - BIAS, pair Vds in Ut, OUT - IN and the small-signal values of every device, at 0.9, 1.05 and 1.2 V |
| `op_sleep`, `op_loop` | device currents in sleep, and the bias loop from a supply sweep and forced starts |

## Behavioural model

`model/punch_buffer.va` is an event-free, continuous-time Verilog-A model of
the whole buffer (pins IN, OUT, EN, VPRE, VDD and VSS), compiled with OpenVAF.
It writes the KICK timer, the bias ramps after EN, the pair current into STG1
with its slew limits and the pole of the mirror node, the pair's gate
capacitance, the Miller network, the one-sided output stage, M7's current
(set by BIAS during KICK and by the replica's level at OUT after it, through
the poles of BIASR and G7), the hold of OUT at VPRE, the static offset and
gain error, and the supply and sleep currents, as continuous equations.
`doc/datasheet.rst` describes it.

The `model` testbench is a command (`meas/modelbench.py`). At each corner it
simulates the transistors in short runs (the Miller devices, the static
follower and sleep, the enable transient, the loop gain with M7's current
against INM, and a step), fits the model's parameters from them with
`meas/modelfit.py`, runs the transistors and
the model in the conditions of the wake testbench, and prints
`wake_error_pct` with every fitted parameter. The fitted card is left in the
run folder as `model_card.spice`.

## Layout

The whole buffer is one macro of 317.26 x 168.99 um, drawn in four klayout.db
scripts run with the Python of `$PYTHON_EXE`, which has the klayout module:
`layout/pb_core.py`, `layout/pb_sleep.py` and `layout/pb_kick.py` draw the
blocks, and `layout/punch_buffer.py` places them and writes the macro's GDS
and LEF. The drawing primitives that the block scripts share (finger rows,
taps, vias, trunks, the poly resistor and the MIM) are in `layout/shapes.py`.
Every device size and unit count is in the table at the top of each block's
script, and the rows are redrawn from it.

![punch_buffer macro layout](doc/punch_buffer_layout.png)

pb_core sits at the top, and pb_kick (169.10 x 51.25 um) and pb_sleep
(143.71 x 34.38 um) below it. Each block brings every port out on a vertical
metal 3 trunk that runs to the edge facing a channel between them, where one
metal 4 track a net joins the trunks with straight metal 3 stubs. The macro
joins pb_core's INM to OUT in that channel. EN, KICK and DONE, which switch
rail to rail, run below the VDD track, and IN runs at the top of the channel beside
VSS. Each block ties its own N-wells to VDD and its substrate to VSS. The
pins are metal 4 tracks that end on the sides of the macro, as the LEF that
`make layout` writes gives them:

| Pin | Direction | Use | Side | Metal | Width (um) |
|---|---|---|---|---|---|
| IN | input | signal | east | met4 | 0.8 |
| OUT | output | signal | east | met4 | 2 |
| EN | input | signal | west | met4 | 0.8 |
| VPRE | input | signal | west | met4 | 0.8 |
| VDD | inout | power | west and east | met4 | 3 |
| VSS | inout | ground | west and east | met4 | 3 |

The LEF is CLASS BLOCK, with every other piece of metal under an obstruction:
li1 to metal 3 over the whole macro, and metal 4 where the core's Miller
capacitors, pb_kick's timing capacitor and the inner tracks are.

pb_core measures 146.05 x 86.55 um.

![pb_core layout](doc/pb_core_layout.png)

The input pair is a common-centroid array of four units a side in two rows,
M1 M2 M2 M1 over M2 M1 M1 M2, with the four units of the replica pair MR1 in a
third row. The PMOS devices share one finger width of 16 um and the mirror
length, in one N-well tied to VDD. M3 and M4 are interdigitated in one row with
MR3 and M8 beside them, and M6 fills the two rows above, with the switched
copies MK8 at the end of the second. M5, MR5, M7 and M9 are placed in the
bottom band, each as its own short row of fingers, M7 as ten fingers of M9's
width so that the sink mirror keeps its ratio, and MK9 shares a VSS strip
with M9. Every NMOS row has a dummy at each end, whose gate and outer strip
are tied in li to the substrate tap below, so that it is off with a defined
bias and .noise gives it a finite flicker noise; the netlist lists the
dummies that LVS keeps. The KICK switches MS8, MS9 and MF have no dummies.
The substrate is tapped to VSS alone. Each net runs in metal 2 to a metal 3
trunk right of the rows, and the ports are labelled on their trunks. The
filter resistor Rf (three segments of 40 um) with Rz above it, and a column
with the filter MIM Cf and the two MIM capacitors of Cc, are placed at the
right, with the top plates on G7 and ZERO.

A straight res_high_po segment of W = 0.35 um is extracted as
`sky130_fd_pr__res_high_po_0p35`, with `l` equal to the drawn body and no `w`.
The netlist uses that model and length for Rz, which is then simulated as
drawn. Note that
each segment adds its own head resistance, so an Rz drawn in two segments must
be two instances in the netlist as well. The KICK timer of pb_kick is ten such
segments of 40 um, drawn side by side under its trunks and joined in metal 1,
and the netlist has ten instances of that length.

pb_sleep has the hold gate at its bottom and top, the nfet_01v8_lvt half as
eight fingers of 5 um and the pfet half as sixteen of 2.5 um, with both rows
ending beside the OUT and VPRE trunks. The charge-balance devices on IN are
rows of their own in the logic band, and two lvt rows stand 0.8 um apart so
that their implants keep their spacing. The TAIL and SINK footers end their
row next to their own trunks. pb_kick has its logic and switches in three
bands of single-gate rows, the comparator copy XM19 and XM20 with a dummy at
each end and the pull-down's drain copy XM28 beside XM20, and the
end-of-ramp detector next to the trunks, because its weak first inverter
slows with every femtofarad on its output. The 2.6 pF timing capacitor is at
its right.

`signoff run signoff/pb_core.toml` checks the core with both DRC decks, LVS,
the extraction, the core_gain row and the planted layout fault, a Miller
capacitor drawn with its plates the other way round, which LVS catches.
`signoff run signoff/pb_macro.toml` checks the macro and each block with both
DRC decks and LVS, the LEF against the layout, and macro_wake_time on the
whole buffer extracted flat. Its planted fault leaves out the wire that
carries KICK from pb_kick to pb_sleep, which LVS of the macro catches. Four
circuit faults are planted in the whole buffer, each in the netlist and the
layout script alike. The first removes the reset of the KICK timing
capacitor. The buffer then still settles in time, but OUT falls
far below VPRE after the enable edge, which the output_dip row catches. The
second leaves the sink bias out of the kick: without the switches that join
BIASR to STG1, G7 is still low when the hold of OUT opens at ss_cold_low, and
OUT rises 22.7 mV above VPRE with no input step, which the wake_excursion
row catches (fault run of the sign-off on commit ce6990c). The third draws the mirror that drives the BIAS
pull-down ten times too wide, so the pull-down passes its stop and OUT rises
166.7 mV above VPRE while KICK lasts at ss_cold_low, which the kick_rise
row catches. The fourth
draws the Miller capacitor at half its value, which moves the model's fitted
Cc and unity-gain frequency, and the phase_margin row catches it.

The datasheet for integrators is `doc/datasheet.rst`. Its tables and figures
are generated by `make datasheet` after `signoff run` of the three configurations,
and the script fails while a run folder, a column of `values.csv` or a raw
file is missing, which includes the wake-up raw files of the model testbench.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`,
which `make test` prints. The design review of the plan and of the first cut
is kept in `doc/design_review.rst`, and design failures met on the way in
`doc/failures.rst`.
