.. ---------------------------------------------------------------------
.. datasheet.rst  Schivo transmit driver datasheet
.. ---------------------------------------------------------------------

=========================================================
Schivo, 2.44 GHz dB-linear transmit driver on SKY130
=========================================================

1 Description
=============

Schivo is the transmit driver of a 2.44 GHz radio for a wireless
microcontroller. Its gain in dB is a straight line of one control voltage,
VCTRL, from 0 to 1.2 V, in each of two ranges that a RANGE pin selects.
It is powered down between packets and settles within 2 us of PD
release. It runs from one 1.62 to 1.98 V supply from -40 to 85 C, and
drives a 50 ohm load from a 50 ohm source.

A V-I stage turns VCTRL into a current whose temperature coefficient
cancels part of that of the thermal voltage. A subthreshold nfet pair
turns the current into an exponential one,

.. math::

   I_{EXP} = I_P \exp\bigl(K (V_{CTRL} - V_P)\bigr),

after the dB-linear voltage-to-current converter of *A CMOS dB-Linear
RF VGA for SAW-less WEDGE Transmitters* (Section III.B). A clamp steers
everything above IMAX into a bypass, as in the current limiter of the
same paper (Fig. 3), and a fixed IMIN is added to it. A switched cascode
mirror copies the bias into a cascoded common-source RF stage with a
2 nH coil load and an L-section output match. RANGE selects one or all
four of the mirror's units, which scales the RF bias by 1/4.

The signal and bias paths are shown below.

.. code-block:: text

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

The reference, the bias core (vi_stage, exp_gen, clamp and
bias_mirrors) and the RF stage with its mirror are drawn and extracted.
Only a current, IBIAS, crosses from the bias core to the RF stage, so
the mirror's 1:8.33 ratio is set beside the common source, on its ground.
The coil is a lumped model with a Q of 8 outside the drawn blocks.

2 Pins
======

The top cell ``schivo`` (ip/schivo.spice) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 25 53

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - single supply; it carries the coil's RF current, so it must be
       decoupled to VSS beside the coil
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - RFIN
     - input
     - 50 ohm source, 2.44 GHz
     - AC-coupled on chip, not matched
   * - RFOUT
     - output
     - 50 ohm load
     - AC-coupled on chip; matched to 50 ohm at tt and the slow
       corners, but not at the fast corners
   * - VCTRL
     - input
     - 0 to 1.2 V
     - gain control, 300 kohm to V_OFF, open in power-down
   * - IREF
     - input
     - 10 uA into the pin
     - bias reference, which keeps flowing to VSS in power-down
   * - RANGE
     - input
     - 1.8 V logic
     - 1 selects the high range, 0 the low range
   * - PD
     - input
     - 1.8 V logic
     - 1 powers the driver down
   * - VP
     - output
     - 1.14 V
     - the reference's pivot voltage, for the gain DAC's gate input
       alone; open in the analog mode
   * - VOFF
     - output
     - 0.13 V
     - the reference's offset voltage; open in the analog mode and in
       the digital mode

3 Electrical characteristics
============================

The corners are tt (1.80 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and
-40 C, resistors and capacitors high) and ff_hot and ff_cold (1.98 V, 85
and -40 C, resistors and capacitors low). Every figure is taken with
VDD an ideal source. Each row below is a figure of
the sign-off run of this release (`signoff run signoff/schivo.toml`),
taken at every corner the row covers. Every figure and plot in this
datasheet that names the sign-off run comes from that run, and `make
datasheet` draws the plots and the table from it again. Transistor
figures come from the whole chain with the reference, the bias core and
the RF stage extracted from their layouts (capacitance only). The loops
bench opens each loop in a flat copy of the same extracted netlist.
Rows on model figures come
from the behavioural model of section 8, fitted at the same corner. Rows
with samples are 30 fixed-seed mismatch samples at tt. Stretch rows are
printed and gate nothing. Rows with a name of the project's own hold
figures tighter than, or beside, the specification's.

.. include:: characteristics.rst

4 Gain control
==============

4.1 Gain curves
---------------

The gain rises in a straight line with VCTRL in both ranges. The figure
shows the transducer gain at 2.44 GHz at the five corners, from the gain
bench of the sign-off run (transistors, every block extracted), with the
model at tt dashed. The least peak gain is 13.57 dB, at ss_hot and
ff_hot, and the least span 24.85 dB, at ss_hot. The law's constant K,
fitted to the model's bias law over the window, is 1.85 /V at tt,
1.56 /V at ss_hot and 2.30 /V at ff_cold (model bench, sign-off run).

The two ranges overlap, so every gain inside the span is reachable. The
overlap is the low range's gain at VCTRL 1.2 V less the high range's at
0 V, and it is at least 0.5 dB at every corner by a row of the
project's own. The table gives the overlap and the span at each corner
(gain bench, sign-off run, every block extracted).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - High range at 0 V (dB)
     - Low range at 1.2 V (dB)
     - Overlap (dB)
     - Span (dB)
   * - tt
     - 0.78
     - 6.83
     - 6.05
     - 27.17
   * - ss_hot
     - 2.06
     - 5.37
     - 3.31
     - 24.85
   * - ss_cold
     - -0.33
     - 7.71
     - 8.04
     - 29.66
   * - ff_hot
     - 0.40
     - 5.28
     - 4.88
     - 24.85
   * - ff_cold
     - -1.97
     - 8.00
     - 9.96
     - 31.02

.. figure:: gain.png

   Gain against VCTRL (doc/plot_gain.py, sign-off run, transistors with every block extracted; model dashed).

4.2 Gain slope against current
------------------------------

The gain of the common source goes as gm squared, and gm grows as the
bias current to a power that depends on the inversion level. The slope
alpha is the gain's change in dB per dB of bias current. It falls from
about 1.0 to 0.5 across the high range, where the 750 um device moves
into moderate inversion, and from about 1.2 to 0.9 across the low
range. An
exponential current therefore gives a gain that bends slightly at the
top of the high range. The curves come from the model's gain law, which
is fitted to a block run of the extracted RF stage driven by an ideal
IBIAS, with its cascode gate held by an ideal source.

.. figure:: alpha.png

   Alpha against RF bias current (doc/plot_alpha.py, model bench of the
   sign-off run, extracted RF stage).

4.3 Linearity error
-------------------

The dB-linearity error is the distance of the gain from its
least-squares line over VCTRL 0.12 to 1.08 V, the central 80% of the
control range. The worst is 0.72 dB at ss_cold, in the high range (gain
bench, sign-off run, transistors with every block extracted), and the
specification allows 1.0 dB.

.. figure:: linearity.png

   Linearity error against VCTRL (doc/plot_linearity.py, gain bench of
   the sign-off run, transistors with every block extracted).

4.4 Gain at the radio's drive
-----------------------------

The rows above are small-signal figures. At the drive that gives
-6 dBm at peak gain, an input of -21.15 dBm at tt, the low range's gain
at its bottom is higher than at small signal, because a large input raises
the mean drain current of a device biased near threshold. The figure
shows the gain law at that drive from the model, fitted at each corner,
beside the small-signal law at tt. The linearity error at drive is at
most 0.69 dB (ss_cold), the span at least 24.28 dB and the overlap at least 3.25 dB (ss_hot), against 0.71,
24.87 and 3.31 dB for the model at small signal (model bench, sign-off
run, model). The drive lifts the bottom of the low range by 0.4 to
0.8 dB.

.. figure:: drive.png

   Gain at the input that gives -6 dBm at peak gain (doc/plot_drive.py,
   model bench of the sign-off run, model).

4.5 The IMIN floor
------------------

IMIN, IMAX/313, is always added to the exponential current. At VCTRL
0 V the exponential still carries 22 to 51 times as much in the
high range, so IMIN is 1.9 to 4.3% of the bias current there and sets
no floor inside the control range (gain bench of the sign-off run,
every block extracted, with IMIN taken as IMAX/313 from the design
notes, section 11). Its share of the current, with alpha near 1 there,
puts about 0.2 to 0.4 dB on the gain at VCTRL 0 V (an estimate),
outside the fit window.

4.6 Stability
-------------

The driver is unconditionally stable as a two-port, so a source or load
of another impedance on the radio's die cannot make it oscillate. A
20 ohm res_generic_po in series with the gate gives the otherwise nearly
lossless input real loss, at a cost of about 1.3 dB of peak gain (gain
bench at the crossings of the second release, schematic, design notes,
section 5.1). The
stability bench takes the S-parameters from two .ac runs with each port
driven in turn through 50 ohm and prints the least Edwards-Sinsky factor
mu from 100 MHz to 30 GHz at VCTRL 0, 0.6 and 1.2 V in both ranges. The
least mu is 1.0001 at every corner, at the ends of the sweep where the
input is nearly lossless. Between 1 and 3 GHz, where the first release
fell to -0.86 (its stability bench, schematic), mu is at least 1.008
(the bench's mu_band_min; stability bench, sign-off run, transistors
with every block extracted). Every feedback loop inside the driver keeps
at least 55.0 deg of phase margin and 12.1 dB of gain margin, both on
the reference's loop at ss_cold (loops bench, sign-off run, every block
extracted).

5 Wake-up and power-down
========================

5.1 Wake-up
-----------

After PD is released, the reference, the bias core and the RF mirror
start together. The RF bias stays within 5% of its final value from
1.103 us after release at the slowest corner (ff_cold), at every one of
the four wake settings, and the carrier gain 2 us after release is
within 0.009 dB of its final value (wake bench, sign-off run,
transistors with every block extracted). The carrier-free runs
integrate with gear, because the trapezoidal rule rang on the stiff
bias nodes, and the 40 ps time grid of the bursts sets the noise of the
gain figure, about 0.008 dB. The reference's start-up
pull-down is held ready in power-down and pulls through a long channel,
so V_P is within 5 mV of final 0.53 us (ff_cold) to 0.92 us (ss_cold)
after release (wake bench, sign-off run). The figure shows the RF bias current at the slowest corner,
normalised to its final value.

.. figure:: wake.png

   RF bias current after PD release at the slowest corner
   (doc/plot_wake.py, wake bench of the sign-off run, transistors with every block extracted).

5.2 Power-down
--------------

With PD high every branch is off, the RF bias nodes are pulled to VSS
and the V-I stage opens the foot of its 300 kohm divider, so a VCTRL
held high draws no current. The table gives the current into each pin
that the pd bench drives at ff_hot, the corner of most leakage, with
VCTRL held at 1.2 V and RANGE high (pd bench, sign-off run, transistors
with every block extracted). The bench current into IREF still flows
to VSS through its diode and is not counted.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Pin
     - Current at ff_hot
     - Path
   * - VDD
     - 0.538 uA
     - leakage of the powered-down blocks
   * - VCTRL at 1.2 V
     - 12 pA
     - the open foot switches of the V-I divider
   * - PD
     - 24 pA
     - gate leakage
   * - RANGE
     - below 1 pA
     - gate leakage
   * - all
     - 0.538 uA
     - against 2 uA

RANGE and PD may be switched while powered. The RF bias then settles to
5% within 1.03 us and returns to its first value within
0.10% (toggle bench, sign-off run, every block extracted).

5.3 Absolute maximum ratings
----------------------------

Above the output and input powers below, a device of the RF stack sees
more than the 1.98 V that the kit's 1.8 V devices stand. They are the
least of the stress bench's searches at ff_hot and ff_cold, the corners
of the largest swing, at peak gain into 50 ohm (stress bench, sign-off
run, every block extracted). Under load mismatch the stack sees more
(Schivo design review table, L4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Maximum
     - Condition
   * - supply voltage VDD
     - 1.98 V
     - the 1.8 V devices' rating
   * - output power into 50 ohm
     - +1.0 dBm
     - peak gain; +1.03 dBm at ff_cold, +1.56 dBm at ff_hot
   * - input power from 50 ohm
     - -14.8 dBm
     - peak gain, ff_cold
   * - VCTRL, RANGE, PD
     - VDD
     - gates and the VCTRL divider only

6 Linearity
===========

6.1 Compression
---------------

The output 1 dB compression point at peak gain is 3.63 dBm at ss_hot
(compression bench, sign-off run, transistors with every block
extracted), against the specification's 0 dBm. Its absolute maximum
output is +1.0 dBm (section 5.3). The model gives 3.97 dBm at the same
corner and 6.62 dBm at tt (model bench, sign-off run). The
figure shows the RF stage's gain and phase change against input power
at the bias currents of the model's tables. At the least currents the
stage expands, because a large input raises the mean drain current of a
device biased near threshold, so at 0.25 mA the gain has risen 1 dB by
about -19 dBm of input (the model's table at tt, from a block run of the
extracted RF stage).

.. figure:: amam.png

   AM-AM and AM-PM of the RF stage (doc/plot_amam.py, model bench of the
   sign-off run, extracted RF stage with an ideal cascode gate).

6.2 Spectrum and adjacent-channel power
---------------------------------------

The ACP test signal is 2 Mchip/s O-QPSK with half-sine chips, as in the
O-QPSK PHY for the 2450 MHz band of the *IEEE Standard for Low-Rate
Wireless Networks*, at -6 dBm output and peak gain. ACP is the power in
a 2 MHz band 5 MHz from the carrier, the worse side, relative to a
2 MHz band on the carrier. It reads -40.59 dBc from the model at every
corner (model bench, sign-off run), against the specification's
-40 dBc.

The ideal signal alone reads the same -40.59 dBc (model bench, sign-off
run). Half-sine O-QPSK has a
constant envelope, so the driver's AM-AM and AM-PM only scale and
rotate it, and the driver adds no measurable spectral regrowth. The
0.6 dB of margin belongs to the signal's own spectrum, and a driver
with any compression would read the same.

.. figure:: spectrum.png

   Output spectrum at -6 dBm and peak gain, tt (doc/plot_spectrum.py,
   model bench of the sign-off run, model).

7 The drawn blocks
==================

The reference, the bias core and the RF stage are each drawn by one
klayout.db script in layout/ (ref.py, bias_core.py and rf_stage.py),
which share their device functions in layout/devices.py, and `make
layout` writes their GDS into build/gds. Each block has one substrate
ground and its ports labelled on metal. The coil stays a model. Each
block is signed off on its own by a configuration of its own, in which
the kit's KLayout deck and Magic's full rules both find zero DRC errors
and LVS matches the schematic. The sizes below are those of the GDS of
`make layout`, and the pictures are made by `make picture`
(doc/plot_layout.py). The figures of each block's own sign-off come from
its extracted netlist in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Block
     - Size
     - Own sign-off
   * - ref
     - 192.0 x 195.0 um (0.037 mm2)
     - signoff/ref.toml, row ref_startup: V_P after supply ramps of 1 and
       100 us equal to a forced run's within the printed 0.001% at every
       corner
   * - bias_core
     - 279.5 x 412.7 um (0.115 mm2)
     - signoff/bias_core.toml, row core_imax: 10.00 mA at tt, 9.56 to
       10.51 mA over the corners
   * - rf_stage
     - 206.0 x 172.2 um (0.035 mm2)
     - signoff/rf_stage.toml, row rf_peak_gain: 15.03 dB at tt, 13.55 dB
       at ff_hot

7.1 Reference
-------------

The 25 PNPs of the kit's fixed cell form a 5 by 5 array with Q1 at the
centre. R0, R1A, R1B, R_O and R_B are strings of equal res_high_po
segments in one array with dummies, with R1A and R1B alternating segment
by segment. The lvt mirror units stand in one interleaved bank with
dummies, and each device of the amplifier pair is split in two halves,
drawn common-centroid.

.. figure:: ref_layout.png

   The drawn reference (doc/plot_layout.py, from the GDS of `make
   layout`).

7.2 Bias core
-------------

The exponential pair is drawn ABBA with dummies, the I_P and IMAX units
are interleaved in one bank with dummies, the halves of R2 are drawn
A B B A about their tap, and the divider units alternate main and
replica. Each V-I cell's foot switch stands in the V-I stage's nmos row.

.. figure:: bias_core_layout.png

   The drawn bias core (doc/plot_layout.py, from the GDS of `make
   layout`).

7.3 RF stage
------------

The common source is a symmetric array of 75 fingers of 10 um, with its
gate fed from both ends, and the cascode stands beside it with a short,
wide X node. The mirror's four reference units and their cascodes sit
beside the common source at the same orientation and finger pitch, with
dummies.
Their sources join the common source's source bus by a Kelvin tap,
placed so that the bus potential there, with the tap wire's own drop,
equals the current-weighted mean of the source stripes. At 10 mA the bus
drops 0.61 mV on average, and the tap leaves the mirror about 0 mV of
offset at IMAX and 0.40 mV in the low range, computed from the drawn
geometry by `make layout` (design notes, section 10.2), because
capacitance-only extraction cannot show it. The 10 mA paths are sized to
the kit's current-density rule at 90 C (2.8 mA/um on metal1 and metal2).

.. figure:: rf_stage_layout.png

   The drawn RF stage (doc/plot_layout.py, from the GDS of `make
   layout`).

8 Behavioural model
===================

schivo/model.py is a complex-baseband model of the driver. Envelopes are
in root watts, the available input power and the output power into
50 ohm. The output is the input times a complex gain at the input's own
amplitude,

.. math::

   y = x \, g\bigl(I(V_{CTRL}, \mathrm{RANGE})\bigr) \,
       c\bigl(|x|, I\bigr),

where I is the bias law, g the small-signal gain law and c the AM-AM and
AM-PM table relative to small signal. The model bench (bench/model.py)
fits every table at the corner it is given:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Table
     - Block run
     - Deck
   * - bias law
     - reference and bias core into the RF mirror alone, cut from the
       RF block, IBIAS at DC, 31 VCTRL points a range
     - bench/model/bias_law.sp
   * - mirror and gain law
     - RF stage alone, RF current over an ideal IBIAS of 2 uA to 2 mA in
       both ranges, and .ac at 2.44 GHz over the same IBIAS, with the
       cascode gate brought out in a copy of the block and held by an
       ideal source
     - bench/model/rf_gain.sp
   * - AM-AM and AM-PM
     - RF stage alone, a staircase of 15 levels from -40 to +2 dBm at
       the peak current and every 8 dB of current below it, in two
       ngspice processes
     - bench/model/rf_power.sp

The bench then runs the whole chain at 2.44 GHz at 16 VCTRL points a
range, 20 mV off the bias law's points, and prints the largest
difference. The model agrees with the transistors within 0.165 dB at
every corner, 0.159 dB at tt
(model bench, sign-off run), against 0.5 dB. It also gives the gain law
at the input that gives -6 dBm at peak gain (section 4.4). Because the
gain law is taken with an ideal cascode gate bias, a bypass too small
to ground VCAS at the carrier shows as disagreement (section 9.2).

9 Verification
==============

9.1 Sign-off
------------

`signoff` is the project's sign-off tool. signoff/schivo.toml runs the
benches of bench/ at the five corners and 30 mismatch samples, with the
reference, the bias core and the RF stage extracted from their layouts,
and holds each figure to the locked limits. A bench runs at the corners
its rows name. signoff/ref.toml, signoff/bias_core.toml and
signoff/rf_stage.toml hold each drawn block to DRC, LVS, extraction and
its own locked limit. Only a run whose last line is SIGNOFF PASS is
signed off. Section 9.4 gives the verdicts of this release.

9.2 Planted faults
------------------

Each fault is a patch that the sign-off applies to a copy of the
project, and each must turn a passing row into a failing one. The two
circuit faults are slips in the design, so each patch makes its slip in
the schematic and in the layout script alike, and LVS still passes.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Slip
     - Caught by
   * - ref_startup_open
     - the reference's start-up pull-down drains into an unconnected net
     - pivot_clamp (V_P at 0.16 V at ss_hot)
   * - cascode_bypass_short_side
     - one side of the cascode bypass capacitor typed as 3.2 um for 32 um
     - model_agreement (1.17 dB at tt, fault check of the sign-off run,
       every block extracted), while the binding gain rows
       still pass
   * - pair_gates_swapped (bias_core.toml)
     - the gates of two units of the exponential pair swapped in the
       layout script
     - LVS

9.3 Crossings
-------------

The crossings that CI does not run are made by `make crossings`: fast
and hot at 1.62 V, passives against transistors at the slow and fast
corners, and R1 and R2 at opposite extremes, which moves K about 21% low
or 29% high. They simulate the schematics, because R2 is scaled in a
copy of the netlists. Run on the schematics of this release, every
crossing meets every row but two, which are listed here. With K low and
hot (ss, 1.62 V, 85 C, R1 high, R2 low) the ranges overlap by 0.60 dB
and the span is 20.24 dB, against 22 dB. With K high and cold (ff,
1.98 V, -40 C, R1 low, R2 high) the bias settles to 5% in 1.32 us,
against the 1.2 us of the project's own wake_settle row, and is within
0.000% of final at 2 us. The linearity error is largest at ss, -40 C
with low passives (0.76 dB) and the peak gain least at ss, 85 C with
low passives (12.61 dB). The design notes, section 14.2, give every
crossing's figures and the attempts on the K-low crossing.

9.4 Release and open items
--------------------------

`signoff run` ends in SIGNOFF PASS on signoff/ref.toml,
signoff/bias_core.toml, signoff/rf_stage.toml and signoff/schivo.toml:
every locked row and every row of the project's own is met at every
corner with every block extracted, and the planted faults are caught.
One item stands in signoff/pending, the digital gain mode, which is not
built yet. No release is cut while an item stands there.

`make montecarlo` runs the clamp bench over 300 fixed-seed mismatch
samples at tt on the drawn driver. The table gives its statistics
(clamp bench, 300 samples, every block extracted). The clamp bench of
the sign-off run reads a relative sigma of 2.35% over its own 30
samples, against 2.7%.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - clamped IMAX
     - 9.980 mA
     - 0.212 mA (2.12%)
     - 9.337 mA (sample 57)
     - 10.532 mA (sample 189)
   * - V_P
     - 1.1398 V
     - 11.3 mV
     - 1.1099 V (sample 247)
     - 1.1701 V (sample 81)

Every sample keeps IMAX within 8.8 to 11.2 mA and V_P within 1.09 to
1.19 V.

The table gives figures of the sign-off run that come close to their
limits. The two maximum-output rows sit at theirs by the stress bench's
search, and imax_clamp_typical is centred in its own 2% band, so they
are left out. All but the ACP come from transistors with every block
extracted, and the ACP comes from the model.

.. list-table::
   :header-rows: 1
   :widths: 35 20 20 25

   * - Figure
     - Worst
     - Limit
     - Row
   * - V_P in 30 mismatch samples
     - 1.1667 V, sample 21
     - 1.19 V
     - pivot_clamp_mismatch (own)
   * - clamped IMAX over the corners
     - 10.537 mA at ff_hot
     - 10.8 mA
     - imax_clamp_corners (own)
   * - V_P at every operating point
     - 1.1317 V at ss_hot
     - 1.09 V
     - pivot_gain (own)
   * - wake-up, 5% settling time
     - 1.103 us at ff_cold
     - 1.2 us
     - wake_settle (own)
   * - gain-control span
     - 24.85 dB at ss_hot
     - 22 dB
     - gain_span
   * - phase margin of the reference's loop
     - 55.0 deg at ss_cold
     - 45 deg
     - stability
   * - two-port stability factor mu
     - 1.0001 at every corner
     - 1
     - stability_mu (own)
   * - ACP of the test signal
     - -40.59 dBc
     - -40 dBc
     - acp (stretch)
