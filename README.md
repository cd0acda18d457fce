# Schivo

Schivo is a transistor-level transmit driver IP for 2.44 GHz radios in wireless microcontrollers, built on SKY130. One control voltage sets its gain, and the gain in dB moves in a straight line with that voltage, in a high range and a low range that overlap and together cover 27.2 dB at typical (gain bench of the sign-off run in section 2, every block extracted). It powers down to a fraction of a microamp between packets and is ready again within 2 us. It runs from 1.62 to 1.98 V between -40 and 85 C, from a 50 ohm source into a 50 ohm load, and every figure is taken with VDD an ideal source.

The datasheet is doc/datasheet.rst.

## 1 Block diagram

```
                  +---------------- bias_core -------------------------------+
 VCTRL ---------->| vi_stage --IMAIN,IREP--> exp_gen --IEXP--> clamp         |--IBIAS--+
 ref --VP, VOFF-->|                           ^ IP             ^ IMAX, IMIN  |         |
 IREF, PD ------->| bias_mirrors -------------+----------------+             |         |
                  +----------------------------------------------------------+         |
                  +---------------- rf_stage --------------------------------+         |
 RANGE, PD ------>| rf_mirror --VBN, VCAS--> common source, cascode          |<--------+
 RFIN (50 ohm) -->| DC block, gate resistor, tank capacitor, output match    |--> RFOUT (50 ohm)
                  +-----------------------------|----------------------------+
                                                LX --- coil (model) --- VDD
```

VCTRL becomes a current in the V-I stage, and a subthreshold pair makes it exponential, I_EXP = I_P exp(K (VCTRL - V_P)), after the dB-linear converter of *A CMOS dB-Linear RF VGA for SAW-less WEDGE Transmitters* (Section III.B). A clamp holds the current below IMAX, and the clipped current, IBIAS, is the only signal that crosses into the RF stage. There a switched cascode mirror copies it into a cascoded common-source stage with a 2 nH coil load and an output match. RANGE picks one or all four mirror units, a step of 4 in the RF bias. The reference, the bias core and the RF stage are drawn and extracted, and the coil is a lumped model outside them.

## 2 Results

Every figure below comes from one clean-clone run of `bash .ci/run` on the circuits of this release, whose `signoff run signoff/schivo.toml` ends in SIGNOFF PASS, as do the runs of the three drawn blocks. Transistor figures are from the whole chain with the reference, the bias core and the RF stage extracted from their layouts (capacitance only); model figures are from the behavioural model fitted at the same corner. The corners are tt (1.80 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and -40 C, passives high) and ff_hot and ff_cold (1.98 V, 85 and -40 C, passives low).

| Row of the specification        | Limit            | tt        | Worst               | View        | Bench |
|---------------------------------|------------------|-----------|---------------------|-------------|-------|
| Peak gain, high range           | at least 8 dB    | 15.03 dB  | 13.57 dB at ss_hot  | transistors | gain |
| Gain-control span               | at least 22 dB   | 27.17 dB  | 24.85 dB at ss_hot  | transistors | gain |
| dB-linearity, VCTRL 0.12 to 1.08 V | at most 1.0 dB | 0.54 dB  | 0.72 dB at ss_cold  | transistors | gain |
| Clamped IMAX, high range        | 8.8 to 11.2 mA   | 10.00 mA  | 9.54 to 10.54 mA    | transistors | clamp |
| Clamped IMAX, 30 mismatch samples | 8.8 to 11.2 mA | 9.40 to 10.38 mA | (tt only)    | transistors | clamp |
| Wake-up, bias error from 2 us   | at most 5%       | 0.000%    | 0.012% at ff_hot    | transistors | wake |
| Wake-up, gain error at 2 us     | at most 0.5 dB   | 0.007 dB  | 0.009 dB at ff_hot  | transistors | wake |
| Supply current, peak gain       | at most 13 mA    | 11.46 mA  | (tt only)           | transistors | supply |
| Power-down current, every driven pin | at most 2 uA | (ff_hot only) | 0.54 uA at ff_hot | transistors | pd |
| Carrier gain, whole chain       | at least 8 dB    | 15.00 dB  | 13.49 dB at ss_hot  | transistors | carrier |
| Phase margin, every loop        | at least 45 deg  | 63.0 deg  | 55.0 deg at ss_cold | transistors | loops |
| Start-up after a supply ramp    | at most 5%       | 0.018%    | 0.023% at ff_cold   | transistors | startup |
| Model against transistors       | at most 0.5 dB   | 0.16 dB   | 0.16 dB at ff_cold  | model       | model |
| Output P1dB, stretch            | at least 0 dBm   | (ss_hot only) | 3.63 dBm at ss_hot | transistors | compression |
| ACP at 5 MHz, stretch           | at most -40 dBc  | -40.59 dBc | -40.59 dBc         | model       | model |

The two ranges overlap at every corner, so every gain inside the span can be set. The low range at VCTRL 1.2 V lies at least 3.31 dB above the high range at 0 V (ss_hot, and 6.05 dB at tt), against the 0.5 dB of a row of the project's own (gain bench, sign-off run, every block extracted). The power-down current counts VDD, VCTRL held at 1.2 V, RANGE and PD. The V-I stage opens its divider's foot in power-down, so VCTRL draws 12 pA of the 0.54 uA (pd bench, same run).

The absolute maximum output is +1.0 dBm into 50 ohm and the input -14.8 dBm at peak gain. The stress bench finds the RF stack's largest device voltage at 1.97 V at +1.03 dBm out at ff_cold and +1.56 dBm at ff_hot (same run), against the 1.98 V that the devices stand. At the drive that gives -6 dBm at peak gain, the model's gain law keeps its linearity within 0.69 dB and its span at least 24.28 dB (model bench, same run). IMIN adds 1.9 to 4.3% to the bias at VCTRL 0 V and sets no floor inside the control range.

The model's own compression point at peak gain is 3.97 dBm at ss_hot and 6.62 dBm at tt, beside the 3.63 dBm of the transistors (model and compression benches, sign-off run). The ACP of the ideal test signal alone, which the model bench also prints, is -40.59 dBc, because half-sine O-QPSK has a constant envelope and the driver adds no regrowth to it. The loops bench opens each loop in a flat copy of the extracted netlist and prints each loop's gain margin too (at least 12.1 dB). The driver is unconditionally stable as a two-port: the least Edwards-Sinsky mu from 100 MHz to 30 GHz is 1.0001 at every corner, and at least 1.008 between 1 and 3 GHz (stability bench, sign-off run, every block extracted). The project's own rows, every figure at every corner and the curves are in the datasheet, sections 3 to 6.

The clamped current's relative sigma over the 30 samples is 2.35% against the 2.7% of its own row (clamp bench at tt, sign-off run, every block extracted), and `make montecarlo` gives 2.12% over 300 samples of the same bench and view (mean 9.980 mA, 9.34 to 10.53 mA; V_P 1.1398 V mean, 11.3 mV sigma, 1.110 to 1.170 V). The design notes, section 11, break it down by device group.

Outside the specification's corners, `make crossings` (schematics) finds two cases, which the datasheet lists in section 9.3. With R1 high, R2 low and 85 C the span is 20.24 dB, and with R1 low, R2 high and -40 C the wake-up settles in 1.32 us against the 1.2 us of the wake_settle row.

The digital gain mode is being built. Its first part, a 7-bit current-steering DAC that drives VCTRL (ip/dac.spice), and its top cell schivo_tx (ip/schivo_tx.spice) are in place, with signoff/schivo_tx.toml judging the DAC on the whole driver with every analog block but the DAC extracted. The sequencer that will drive the DAC's code lines, its flow and the digital mode's transient are not built yet, so that configuration ends SIGNOFF OPEN with their locked rows in signoff/pending. The DAC's figures are in the design notes, section 15.

Each drawn block is signed off on its own, with zero DRC errors in the kit's KLayout deck and in Magic's rules and an LVS match: the reference by signoff/ref.toml (192.0 by 195.0 um), the bias core by signoff/bias_core.toml (279.5 by 412.7 um, 10.00 mA of clamped current at tt from the extracted core) and the RF stage by signoff/rf_stage.toml (206.0 by 172.2 um, 15.03 dB of peak gain at tt from the extracted block).

The clean-clone run of `bash .ci/run` for this release took 13 min 25 s on 8 cores and 4,973 s of CPU in all (user and system), pytest, the layouts, the sign-off of the driver and of the digital mode and the datasheet's plots included, and it regenerated the datasheet's table and plots byte-identical. The driver's configurations stay within their 20 minutes and 5,000 s. The digital mode's takes about 2,200 s against its 1,500 s (design notes, section 15.6), which signoff/pending lists, and the whole stays within 6,500 s.

## 3 Using the IP

Each block is one SPICE subcircuit in ip/, with the reasons for its sizes beside the devices, and ip/schivo.spice is the top level. The pins are listed in the datasheet, section 2. layout/ref.py, layout/bias_core.py and layout/rf_stage.py draw the three blocks with klayout.db, from the device functions of layout/devices.py. schivo/model.py is the behavioural model, and schivo/acp.py computes adjacent-channel power from a complex-baseband signal.

| Folder  | Contents |
|---------|----------|
| ip/     | the subcircuits, one a file |
| bench/  | ngspice decks and their Python post scripts; bench/model/ holds the model's block decks, bench/blocks/ the block benches used in design |
| schivo/ | measurement code, the behavioural model and the ACP code |
| layout/ | one layout script a drawn block, and the device functions they share |
| signoff/| sign-off configurations, the locked limits and the pending list |
| tests/  | pytest; tests/cases holds inputs the project writes, tests/faults the planted faults |
| doc/    | datasheet, design review table, design notes, plots and their scripts |

## 4 Verification

`signoff` is the sign-off tool that this project needs; install it before running the benches (read `signoff help`). signoff/schivo.toml runs the benches of bench/ at the corners each row names and 30 mismatch samples, with every block extracted, and holds every figure to the locked limits. signoff/schivo_tx.toml does the same for the digital mode: its dac bench (every code settled at DC, the clamp code, the gain step per code, the span, settling and current), its loops bench (the DAC's reference loop, the V_OFF follower with the DAC attached and the V-I and clamp loops at code 127) and its clamp bench at code 127. signoff/ref.toml, signoff/bias_core.toml and signoff/rf_stage.toml hold each drawn block to DRC, LVS, extraction and its own limit. Only a run whose last line is SIGNOFF PASS is signed off. Three planted faults, each a patch applied to a copy of the project, must be caught: an open start-up pull-down in the reference, a cascode bypass capacitor with one side a tenth of its length, and two swapped gates in the pair's layout.

| Command          | What it does |
|------------------|--------------|
| `make`           | draws the blocks, runs the main benches at typical and writes build/results.md, with every bench's table whatever its rows read; it fails after the table if a row is missed |
| `make layout`    | writes build/gds/ref.gds, bias_core.gds and rf_stage.gds |
| `make picture`   | redraws each block's layout picture in doc/ from its GDS |
| `make test`      | runs pytest, draws the blocks and runs `signoff run` on every configuration in signoff/ |
| `make datasheet` | redraws the datasheet's plots and its characteristics table from build/signoff/schivo |
| `make crossings` | runs the corner crossings outside CI (`make -j8 crossings` runs them side by side) |
| `make montecarlo` | runs the clamp bench over 300 fixed-seed mismatch samples at tt outside CI, and prints their statistics |
| `bash .ci/run`   | installs what the tests use, runs `make test` and prints signoff/pending |

The Python code uses numpy and scipy, the tests pytest, the plots matplotlib and the layout script klayout, all installed from PyPI by .ci/run. ngspice 45, Magic, Netgen, KLayout, signoff and the sky130A PDK under $PDK_ROOT come from the machine. Rows not yet met stand in signoff/pending, which CI prints.
