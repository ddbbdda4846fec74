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

![IN, hold, OUT and READY in the function bench at the typical corner (schematic)](doc/function_typical.png)

## Results

Schematic level, with junction areas and estimated wire loads. Nothing is drawn or extracted yet,
so the rows that the specification sets on the extracted layout are judged here on the schematic
only. Each figure names the run that made it.

| Figure | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| capture error, 50 mV / 500 mV / 1 V, 1 us peaking | at most 5 mV | 1.01 / 0.27 / 0.41 | 0.82 / 0.37 / 0.64 | not measured | function, whole circuit with the sequencer as transistors |
| active power | at most 200 uW | 69.6 | | | function |
| wake-up, WAKE to READY | at most 3 us | 2.13 | 2.13 | not measured | wake, whole circuit |
| bias settled before READY | at least 0 us | 0.63 | 0.65 | not measured | wake |
| first pulse after READY, against a reference / its own peak | at most 5 mV | 0.84 / 0.27 | 0.85 / 0.36 | not measured | wake, with an 800 mV pulse peaking 0.5 us before READY |
| INL at OUT, referred to the input | at most 5 mV | 0.58 | 0.53 | 0.69 | linearity |
| 20 mV pulse from the best-fit line (stretch) | at most 2 mV | 0.93 | 0.87 | 1.09 | linearity |
| 0.5 us against 1 us peaking, worst of -40, 27, 85 C | at most 5 mV | 0.81 | 1.84 | 0.22 | peaking |
| phase margin, worst of 0.1 and 4 uA at -40, 27, 85 C | at least 45 deg | 56.9 | 59.9 | 53.8 | loop |
| offset sigma, 30 seeds | at most 4 mV | 1.91 | 1.91 | 1.91 | offset |
| droop at 85 C, 50 mV and 1 V captures | within 100 uV/us | -4.2, -8.0 | -1.1, -2.3 | -36.5, -57.4 | droop |
| droop at 85 C (stretch) | within 30 uV/us | met | met | missed | droop |
| sleep current at 85 C | at most 100 nA | 0.72 | 0.11 | 4.2 | sleep |
| supply with VDDL absent at 85 C, both ramps | at most 100 nA | 0.71 | 0.92 | 0.83 | powerup (DR6) |
| sleep and rst with VDDL absent, fraction of VDDA | at least 0.9 | 1.00 | 1.00 | 1.00 | powerup (DR6) |
| 50 mV pulse 1 ms after reset opens, 85 C | at most 5 mV | 1.25 | 1.28 | 1.08 | droop (SR1) |
| armed drift of hold at 85 C | at most 0 uV/us | +2.45 | +2.29 | +0.002 | droop (DR2), not met |

Every figure comes from one `signoff run signoff/peakhold.toml` on this tree (schematic). At the
fast corner ngspice stops the two whole-circuit decks with timestep too small in mid clock edge, so
their rows are not measured there and stand on signoff/pending with the reason. Offset is the sigma of 30 fixed seeds a corner. What is not met or not built
yet is listed in signoff/pending, which CI prints.

## Quick start

On a fresh machine of the chip kind (ngspice, Yosys and signoff on the PATH, the kit under
PDK_ROOT), from a clone:

```
make function     # whole macro with its sequencer at the typical corner, plot in build/function.png
make test         # unit tests, signoff on every configuration in signoff/, then the pending list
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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, core.spice, analog.spice and the macro top peakhold.spice |
| benches/ | ngspice decks, one a bench, and their post scripts |
| rtl/ | the sequencer |
| tools/ | gm/ID sweeps (tools/gmid.py and the tables it wrote in tools/gmid/), INL fit, gate netlist writer, plots |
| signoff/ | the configuration, its locked limits and the pending list |
| tests/ | unit tests of our own measurement and netlist code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |
| model/ | the Verilog-A model, not written yet |

Sizes in cells/ cite the gm/ID table point they came from. The tables in tools/gmid/ are generated
by `make gmid` and are committed with their generator.
