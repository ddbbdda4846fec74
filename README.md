# TitrePeakHold

TitrePeakHold is a peak-detect sample-and-hold hard macro in IHP SG13G2 for the pulse-height channel
of a radiation-sensor chip. It captures the peak of a shaped detector pulse on a 2 pF hold
capacitor, buffers it to the channel's ADC, sleeps between acquisition windows and wakes in a
fixed number of clock cycles.

The hold path follows section II of "A CMOS Peak Detect Sample and Hold Circuit" (Kruiskamp and
Leenaerts, IEEE Transactions on Nuclear Science, 1994). A five-transistor OTA sinks current from the
diode side of a PMOS current mirror, and the mirror's output sources that current into the hold
capacitor. Hold feeds back to the OTA's inverting input. When the pulse turns over, the mirror cuts
off, so no diode drop or switch stands between the input and the held value. An off replica of the
mirror output bleeds a multiple of its leakage out of hold, so the net leakage flows out in every
state, as section III.A of the same paper demands.

```
 IBIAS 4uA -->[bias + sleep gating]--vbn--+----------------+
                                          | tail 8uA       | sink 8uA
 IN ------------------>[OTA 5T: in]--x-->[rectifier PMOS 1:1]--hold--+--[follower, isolbox]--> OUT (ADC 2 pF)
                  +--->[OTA 5T: fb]          [leakage bleed]--hold---+
                  |                                        [C_hold 2 pF cap_cmim array]
                  +---- fb strap (in analog) -------hold--[reset NMOS]-- VBASE 1.3 V
 CLK WAKE CLEAR RST_N -->[sequencer, VDDL]--sleep, rst-->[level shifters x2, power-on default]--> 3.3 V controls
                                 +--> READY
```

![IN, hold, OUT and READY in the function bench at the typical corner (extracted analog path, schematic sequencer), made by tools/plot_waves.py from the CI run](doc/function_typical.png)

## Results

Every figure below comes from one `signoff run` of each configuration in a clean clone (`.ci/run`,
14 minutes on 8 cores). core and analog are drawn: their rows run on Magic's extraction of the
layout, and every analog-path bench of signoff/peakhold.toml runs on the extracted analog cell
(extracted core for the loop bench). The sequencer is not drawn, so the whole-circuit benches
(function and wake) run its gate netlist as schematic transistors beside the extracted analog
path. Mismatch rows take 30 fixed seeds.

| Figure | Limit | typical | slow | fast | View | Bench |
|---|---|---|---|---|---|---|
| capture error, 50 mV, 500 mV and 1 V at 1 us peaking, worst | at most 5 mV | 1.45 | 1.27 | 1.71 | extracted analog, schematic sequencer | function |
| active power | at most 200 uW | 74.2 | | | extracted analog, schematic sequencer | function |
| INL at OUT, referred to the input | at most 5 mV | 0.56 | 0.51 | 0.67 | extracted analog | linearity (analog.toml and peakhold.toml) |
| 20 mV pulse from the best-fit line (stretch) | at most 2 mV | 0.91 | 0.85 | 1.06 | extracted analog | linearity |
| 0.5 us against 1 us peaking, worst of -40, 27, 85 C | at most 5 mV | 1.40 | 2.46 | 0.56 | extracted analog | peaking |
| phase margin, worst of 0.1 and 4 uA at -40, 27, 85 C | at least 45 deg | 59.1 | 61.8 | 56.2 | extracted core | loop (core.toml and peakhold.toml) |
| offset sigma, 30 seeds | at most 4 mV | 2.09 | 2.10 | 2.09 | extracted analog | offset |
| droop at 85 C, worst of 50 mV and 1 V captures | within 100 uV/us | -4.8 | -2.0 | -23.0 | extracted analog | droop |
| droop at 85 C (stretch) | within 30 uV/us | met | met | met | extracted analog | droop |
| droop at 85 C, 30 seeds, worst | within 100 uV/us | | | -26.5 | extracted analog | droop |
| sleep current at 85 C | at most 100 nA | 0.71 | 0.11 | 4.17 | extracted analog | sleep |
| wake-up, WAKE to READY | at most 3 us | 2.13 | 2.13 | 2.13 | extracted analog, schematic sequencer | wake |
| bias settled before READY | at least 0 us | 0.72 | 1.75 | 0.67 | extracted analog, schematic sequencer | wake |
| first pulse after READY, worst of both comparisons | at most 5 mV | 1.53 | 1.49 | 1.62 | extracted analog, schematic sequencer | wake |
| supply with VDDL absent at 85 C, both ramps (DR6) | at most 100 nA | 1.56 | 1.33 | 1.15 | extracted analog | powerup |
| sleep and rst with VDDL absent, fraction of VDDA (DR6) | at least 0.9 | 1.00 | 1.00 | 1.00 | extracted analog | powerup |
| 50 mV pulse 1 ms after reset opens, 85 C | at most 5 mV | 1.06 | 1.18 | 0.96 | extracted analog | droop |
| the same, 30 seeds, worst | at most 5 mV | | | 4.57 | extracted analog | droop |
| isolbox reverse current at 85 C | at most 10 nA | 0.016 | 0.015 | 0.018 | kit isolbox device | isolbox |
| armed drift of hold at 85 C (DR2, not met) | at most 0 uV/us | +3.33 | +2.26 | +1.54 | extracted analog | droop |

Both drawn cells pass the kit's DRC and LVS. The planted faults are caught: rst_shifter_weak
(the rst shifter's pull-down made too weak in the schematic and the layout) fails the function
row with capture errors up to 948 mV, and tie_short (substrate ties drawn too short) fails the
own rule check layout/rules.py on LU.b. The crossings of the ranges and the armed level over
10 ms are recorded in doc/corners.md. What is not met or not built yet is listed in
signoff/pending, which CI prints: the model, the logic bench, reset test and flow, the datasheet,
the isolbox junction that the extraction cannot carry, and the armed-drift row of DR2.

## Quick start

On a fresh machine of the chip kind (ngspice, Yosys and signoff on the PATH, the kit under
PDK_ROOT), from a clone:

```
make layout       # build/gds/core.gds and build/gds/analog.gds from the layout scripts
make function     # whole macro with its sequencer at the typical corner, plot in build/function.png
make test         # unit tests, own layout rules, signoff on every configuration in signoff/, pending list
make crossings    # each block's shortest bench at the crossings of the ranges (outside CI)
make armed        # the analog path armed for 10 ms at 85 C at each corner (outside CI)
```

`.ci/run` installs the Python packages of requirements.txt and calls `make test`.

The sign-off is made by `signoff`, a tool that this project needs and does not contain. Its last
line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on signoff/pending, which is where this macro is now.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V, 0 | analog supply and common ground |
| VDDL | supply | 1.08 to 1.32 V | sequencer and shifter inputs |
| IBIAS | in | about 0.7 V | 4 uA sunk from the channel's reference, opened in sleep |
| VBASE | in | 1.3 V | baseline that reset restores |
| IN | in | 1.3 to 2.3 V | shaped pulse, positive on the baseline |
| OUT | out | about 0.6 to 1.7 V | held level to the ADC (OUT = hold less the follower's Vgs) |
| CLK | in | VDDL | 20 MHz clock |
| RST_N | in | VDDL | asynchronous reset, active low, forces SLEEP |
| WAKE | in | VDDL | acquisition request, high while the channel is awake |
| CLEAR | in | VDDL | reset request after conversion, acts on its rising edge |
| READY | out | VDDL | armed and tracking |

CLEAR and READY form a handshake. The user raises CLEAR while READY is high and keeps it high
until READY falls, then waits for READY to rise again before taking the next pulse. A CLEAR edge
seen in any other state is dropped. In sleep the follower is unbiased and OUT drifts towards VDDA,
so the ADC must not sample it then.

## Sequencer

rtl/sequencer.sv is synthesised to sg13g2_stdcell by `make` (64 cells, 796 transistors), and its
gate netlist is simulated as transistors in the whole-circuit benches. WAKE and CLEAR pass two-flop
synchronisers.

| State | sleep | rst | READY | Leaves after |
|---|---|---|---|---|
| SLEEP | 1 | 1 | 0 | WAKE seen |
| BIAS | 0 | 1 | 0 | 30 cycles |
| SETTLE | 0 | 1 | 0 | 10 cycles |
| READY | 0 | 0 | 1 | a CLEAR edge |
| CLEAR | 0 | 1 | 0 | 10 cycles, then SETTLE |

WAKE low in any state returns to SLEEP. Reset opens on the clock edge that raises READY, so a pulse
that arrives before READY is never held as the first one. Wake-up is 43 cycles, 2.15 us at 20 MHz.

## Layout

core and analog are drawn by gdstk scripts that place the kit's own device PCells, made by
KLayout's SG13_dev library one at a time, and draw the wiring by hand. The input pair is a
common-centroid cross-quad with dummies, the load mirror and the rectifier are matched rows, and
the 4 x 4 cap_cmim array sits inside its ring of 20 dummies with hold linked on TopMetal1 at one
11.0 um pitch and the Metal5 bottom plates merged into one VSS sheet. The follower sits in its
isolbox. analog adds the two level shifters and the strap that joins fb to hold. Probed nets (x,
nl, tail, vbn, hold and the shifter outputs) are labelled in the top cells.

| Cell | Size | Area | Checks |
|---|---|---|---|
| core | 99.6 x 124.4 um | 12,394 um2 | DRC, LVS, loop bench on the extract (signoff/core.toml) |
| analog | 162.6 x 124.4 um | 20,229 um2 | DRC, LVS, linearity bench on the extract (signoff/analog.toml) |

Areas are printed by `signoff run` on each configuration. layout/rules.py measures two of the
kit's rules on the GDS itself (LU.b and the wide-metal spacing rules) and runs in `make test`.
Magic's SG13G2 extraction has no isolbox device, so the follower's p-well junction (0.17 to
0.20 pF on OUT) is in neither view; it stands on signoff/pending with the isolbox leakage row in
its place.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, core.spice, analog.spice and the macro top peakhold.spice |
| benches/ | ngspice decks, one a bench, and their post scripts |
| rtl/ | the sequencer |
| tools/ | gm/ID sweeps (tools/gmid.py and the tables it wrote in tools/gmid/), INL fit, gate netlist writer, plots |
| signoff/ | the three configurations (peakhold, core, analog), their locked limits and the pending list |
| tests/ | unit tests of our own measurement and netlist code, test inputs in tests/cases, planted faults in tests/faults |
| layout/ | gdstk scripts, one a block, with core.py and analog.py for the two drawn cells, and rules.py |
| records/ | the crossing corners and the armed-level record, run by make outside CI |
| doc/ | design review table, design notes and the corner records |
| model/ | the Verilog-A model, not written yet |

Sizes in cells/ cite the gm/ID table point they came from. The tables in tools/gmid/ are generated
by `make gmid` and are committed with their generator.
