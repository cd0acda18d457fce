# Schivo

Schivo is a 2.44 GHz transmit driver for a wireless microcontroller on SKY130, whose gain in dB follows a control voltage in a straight line. It gives more than 22 dB of gain control in two selectable ranges and wakes from power-down in under 2 us, so the radio can be duty-cycled between packets. The supply runs from 1.62 to 1.98 V and the temperature range is -40 to 85 C.

## 1 Design

A V-I stage turns VCTRL into a current whose positive temperature coefficient cancels part of the thermal voltage. A subthreshold nfet pair turns that current into an exponential bias current, I_EXP = I_P exp(K (VCTRL - V_P)), following the dB-linear voltage-to-current converter of *A CMOS dB-Linear RF VGA for SAW-less WEDGE Transmitters* (Section III.B). K is 1.70 /V at 27 C. A clamp amplifier steers everything above IMAX into a bypass device and a fixed IMIN sets the floor, as in the current limiter of the same paper (Fig. 3). A switched cascode mirror feeds the bias to a cascoded common-source RF stage with a coil load and an output match. RANGE scales the RF stage's share of the bias by 1/8.

The gain of the common source goes as gm squared, and gm grows as the bias current to a power alpha (dB of gain per dB of current) that depends on the inversion level. The 750 um common source at L = 0.18 um stays in moderate inversion up to IMAX, so alpha falls only from about 0.9 to 0.5 across the high range and stays near 1 in the low range, and an exponential current gives a gain in dB that is straight within 0.58 dB over the central 80% of VCTRL at every corner (gain bench, bias core extracted, section 3). doc/notes.rst, section 5, gives alpha at the ends of each range from the rf_alpha block bench on the schematic.

The signal and bias paths are shown below.

```
                     +---------------------------- bias_core ------------------------------+
 VCTRL --------------> vi_stage --IMAIN,IREP--> exp_gen --IEXP--> clamp --IBIAS--> rf_mirror --VBN, VCAS--+
 ref --VP, VOFF-----^                            ^ IP              ^ IMAX, IMIN      ^ RANGE              |
 IREF, PD ---------> bias_mirrors ---------------+-----------------+                                      |
                     +-----------------------------------------------------------------------+            |
 RFIN (50 ohm) ---------------------------------------------------------------------> rf_stage <---------+
                                                                                       | coil, match
                                                                                       +--> RFOUT (50 ohm)
```

Each block is one SPICE subcircuit in ip/, with the reasons for its sizes beside the devices.

| Block        | File                 | Function |
|--------------|----------------------|----------|
| ref          | ip/ref.spice         | current-mode bandgap with a 24:1 PNP ratio and start-up; V_P = 1.14 V and V_OFF = 0.13 V from its follower |
| vi_stage     | ip/vi_stage.spice    | main and replica cells of divider, two-stage amplifier, follower and R1 |
| exp_gen      | ip/exp_gen.spice     | R2 with centre tap, cascoded subthreshold pair, I_P loop |
| clamp        | ip/clamp.spice       | I_EXP copy, bypass driven by a diode-output amplifier, cascoded sense and output copies |
| bias_mirrors | ip/bias_mirrors.spice| IREF bank for I_P, IMAX, IMIN and the tails; power-down |
| rf_mirror    | ip/rf_mirror.spice   | eight-unit cascode reference, RANGE unit select, VCAS = 0.785 VDD |
| rf_stage     | ip/rf_stage.spice    | 750 um common source at L = 0.18 um, 250 um cascode, 2 nH tank, output match |
| coil         | ip/coil.spice        | lumped coil, L with series R for Q = 8 at 2.44 GHz |
| bias_core    | ip/bias_core.spice   | vi_stage, exp_gen, clamp, bias_mirrors and rf_mirror |
| schivo       | ip/schivo.spice      | top level |

The bias core is drawn by layout/bias_core.py with klayout.db (`make layout` writes build/gds/bias_core.gds). Devices stand in rows by block, the exponential pair is drawn ABBA with dummies, the I_P and IMAX units are interleaved in one bank with dummies, the halves of R2 are drawn A B B A about their tap, and the six divider units alternate main and replica. The two R1 stand side by side between dummies. The core measures 282 by 456 um (0.129 mm2, as `make layout` prints it) and has one substrate ground. The picture below is made by `make picture` (doc/plot_layout.py).

![Drawn bias core](doc/bias_core_layout.png)

## 2 Pins

The top cell `schivo` has these pins.

| Pin   | Direction | Range                   | Function |
|-------|-----------|-------------------------|----------|
| VDD   | supply    | 1.62 to 1.98 V          | single supply |
| VSS   | ground    | 0 V                     | substrate and ground |
| RFIN  | input     | 50 ohm source, 2.44 GHz | AC-coupled on chip, not matched |
| RFOUT | output    | 50 ohm load             | AC-coupled on chip, matched |
| VCTRL | input     | 0 to 1.2 V              | gain control, 300 kohm to VOFF |
| IREF  | input     | 10 uA into the pin      | bias reference; it keeps flowing to VSS in power-down |
| RANGE | input     | 1.8 V logic             | 1 selects the high range, 0 the low range |
| PD    | input     | 1.8 V logic             | 1 powers down |

## 3 Results

The table gives each figure of the specification at tt (1.80 V, 27 C) and the worst of the five corners. The extracted columns come from `signoff run signoff/schivo.toml` on the commit that carries this file, with the bias core drawn and extracted (capacitance only) and the reference and RF stage as schematics with junction areas and estimated wire loads. The schematic column comes from `signoff sim signoff/schivo.toml` with every bench and `--schematic`, on the same commit. Each row names its bench, which `signoff sim signoff/schivo.toml BENCH --corner CORNER` runs alone.

| Row (specification)          | Limit            | tt, extracted | Worst, extracted    | Worst, schematic    | Bench |
|------------------------------|------------------|---------------|---------------------|---------------------|-------|
| Peak gain, high range        | at least 8 dB    | 16.60 dB      | 14.98 dB at ff_hot  | 14.97 dB at ff_hot  | gain  |
| Gain-control span            | at least 22 dB   | 29.91 dB      | 27.86 dB at ff_hot  | 27.85 dB at ff_hot  | gain  |
| dB-linearity, 0.12 to 1.08 V | at most 1.0 dB   | 0.44 dB       | 0.58 dB at ss_cold  | 0.57 dB at ss_cold  | gain  |
| Clamped IMAX, high range     | 8.8 to 11.2 mA   | 9.98 mA       | 9.67 to 10.39 mA    | 9.64 to 10.43 mA    | clamp |
| Clamped IMAX, 30 samples     | 8.8 to 11.2 mA   | 9.48 to 10.40 mA | (tt only)        | 9.33 to 10.42 mA    | clamp, 30 samples |
| Wake-up, bias error at 2 us  | at most 5%       | 0.001%        | 0.065% at ss_cold   | 0.079% at ff_hot    | wake  |
| Wake-up, gain error at 2 us  | at most 0.5 dB   | 0.001 dB      | 0.001 dB            | 0.006 dB at ff_hot  | wake  |
| Supply current, peak gain    | at most 13 mA    | 11.00 mA      | (tt only)           | 11.00 mA            | supply |
| Power-down current, ff_hot   | at most 2 uA     | 0.36 uA at ff_hot | (ff_hot only)   | 0.34 uA             | pd    |
| Carrier gain, -20 dBm        | at least 8 dB    | 16.55 dB      | 14.98 dB at ff_hot  | 14.97 dB at ff_hot  | carrier |
| Phase margin, every loop     | at least 45 deg  | 57.8 deg      | 52.3 deg at ff_hot (V-I) | 52.3 deg at ff_hot | loops |
| Start-up against forced run  | at most 5%       | 0.012%        | 0.014% at ff_cold   | 0.006% at ss_cold   | startup |
| Model agreement              | at most 0.5 dB   | not built     | not built           | not built           | model |
| Output P1dB (stretch)        | at least 0 dBm   | 2.90 dBm at ss_hot | (ss_hot only)  | 2.87 dBm            | compression |
| ACP (stretch)                | at most -40 dBc  | not built     | not built           | not built           | model |

The loops bench opens each loop between the subcircuits of ip/, so its figures are of the schematic in both columns. The steps bench below checks the loops of the extracted core.

The project holds some figures of its own in the same runs.

| Own row                      | Limit            | tt, extracted | Worst, extracted    | Worst, schematic    | Bench |
|------------------------------|------------------|---------------|---------------------|---------------------|-------|
| V_P beside every figure      | 1.09 to 1.19 V   | 1.136 V       | 1.127 V at ss_hot   | 1.127 V at ss_hot   | gain, clamp, wake, startup, carrier, toggle, steps |
| V_P, 30 samples              | 1.09 to 1.19 V   | 1.107 to 1.167 V | (tt only)        | 1.107 to 1.167 V    | clamp, 30 samples |
| IMAX within 8% of 10.0 mA    | 9.2 to 10.8 mA   | 9.98 mA       | 10.39 mA at ff_hot  | 10.43 mA at ff_hot  | clamp |
| IMAX within 2% of 10.0 mA, tt | 9.8 to 10.2 mA  | 9.98 mA       | (tt only)           | 9.98 mA             | clamp |
| IMAX sigma over 30 samples   | at most 2.7%     | 2.41%         | (tt only)           | 2.65%               | clamp, 30 samples |
| Wake-up where the clamp releases (VCTRL 0.6 and 1.08 V) | at most 5% | 0.022% | 0.39% at ss_cold | 0.026% at tt | wake |
| Wake-up, 5% settling time, every setting | at most 1.2 us | 0.98 us | 1.16 us at ss_hot | 1.12 us at ss_hot | wake |
| Clamp loop phase margin      | at least 55 deg  | 78.8 deg      | 75.7 deg at ff_cold | 75.7 deg at ff_cold | loops |
| RANGE and PD toggled, 5% settling | at most 2 us | 0.95 us      | 1.05 us at ss_hot   | 1.01 us at ss_hot   | toggle |
| RANGE and PD toggled, return to first value | at most 1% | 0.025% | 0.074% at ff_hot | 0.006% at ss_hot | toggle |
| Step overshoot, each loop    | at most 23%      | 8.6%          | 8.7% at ff_hot      | 3.9% at tt          | steps |
| Step ringing, crossings      | at most 2        | 1             | 1                   | 1                   | steps |
| RF stack peak voltage, 0 dBm out | at most 1.98 V | (fast corners only) | 1.90 V at ff_cold | 1.90 V at ff_cold | stress |

The drawn core has a configuration of its own, signoff/bias_core.toml, which `signoff run signoff/bias_core.toml` signs off with zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match and the clamped current of the extracted core driving the RF stage (core_imax, 8.8 to 11.2 mA): 9.98 mA at tt and 9.67 to 10.39 mA over the corners (core bench).

The gain curves of the same sign-off run are drawn below, with the fit window shaded. The plot is made by `python3 doc/plot_gain.py build/signoff/schivo` after a sign-off run.

![Gain against VCTRL at the five corners, bias core extracted](doc/gain.png)

Corner crossings outside CI, and the RF stage's alpha at the ends of each range, are recorded in doc/notes.rst, section 5. The rows that are not met yet, and the parts that are not built, are listed with their reasons in signoff/pending, which CI prints.

## 4 Verification

`signoff` is the project's sign-off tool and must be installed to run the benches and the checks (read `signoff help`). signoff/schivo.toml runs every bench at the five corners of the specification and 30 mismatch samples, with the bias core extracted from its layout, and holds each figure to the locked limits in signoff/schivo.limits.toml. signoff/bias_core.toml holds the drawn core to DRC, LVS, extraction and the locked limits in signoff/bias_core.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict of signoff/schivo.toml is SIGNOFF OPEN at best.

| Command        | What it does |
|----------------|--------------|
| `make`         | draws the core, runs the main benches at typical (pd at ff_hot, compression at ss_hot) and writes build/results.md |
| `make layout`  | writes build/gds/bias_core.gds from layout/bias_core.py |
| `make picture` | redraws doc/bias_core_layout.png from that GDS |
| `make datasheet` | draws the datasheet plots in doc/ and writes doc/characteristics.rst from a finished sign-off run (RUN, build/signoff/schivo by default), simulating nothing |
| `make test`    | runs pytest, draws the core and runs `signoff run` on every configuration in signoff/ |
| `make crossings` | runs the corner crossings of bench/crossings.toml outside CI, with R1 and R2 also at opposite extremes |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints signoff/pending |

The benches are plain ngspice decks in bench/, with their post-processing in Python beside them. The measurement code (transducer gain, linearity fit, settling error and time, Tian loop gain, phase margin, step overshoot and ringing, compression, wrdata reader) is the package schivo/, tested in tests/. Block benches used while designing are in bench/blocks, with their own configurations for the reference (ref.toml) and the RF stage (rf.toml).

Two faults are planted, each a patch applied to a copy of the project. In signoff/schivo.toml the reference's start-up pull-down is left unconnected, which the V_P row of the clamp bench catches. In signoff/bias_core.toml the gates of two units of the exponential pair are swapped in the layout script, which LVS catches.

The Python code needs numpy and scipy, the tests pytest, the gain plot matplotlib and the layout script klayout; all are installed from PyPI by .ci/run. ngspice 45, Magic, Netgen, KLayout, signoff and the sky130A PDK under $PDK_ROOT are taken from the machine.
