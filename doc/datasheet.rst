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
same paper (Fig. 3), and a fixed IMIN sets the floor. A switched cascode
mirror copies the bias into a cascoded common-source RF stage with a
2 nH coil load and an L-section output match. RANGE selects one or all
eight of the mirror's units, which scales the RF bias by 1/8.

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
the mirror's 1:12.5 ratio is set beside the common source, on its ground.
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
     - single supply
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
     - AC-coupled on chip, matched
   * - VCTRL
     - input
     - 0 to 1.2 V
     - gain control, 300 kohm to V_OFF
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

3 Electrical characteristics
============================

The corners are tt (1.80 V, 27 C), ss_hot and ss_cold (1.62 V, 85 and
-40 C, resistors and capacitors high) and ff_hot and ff_cold (1.98 V, 85
and -40 C, resistors and capacitors low). Each row below is a figure of
the release sign-off run (`signoff run signoff/schivo.toml --release`),
taken at every corner the row covers. Every figure and plot in this
datasheet that names the sign-off run comes from that run, and `make
datasheet` draws the plots and the table from it again. Transistor
figures come from the whole chain with the bias core extracted
(capacitance only), except the phase margins of the loops bench, which
opens each loop between the schematic subcircuits. Rows on model figures come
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
bench of the sign-off run (transistors, bias core extracted), with the
model at tt dashed. The least peak gain is 15.25 dB and the least span
27.90 dB, both at ff_hot. The law's constant K, fitted to the model's
bias law over the window, is 1.66 /V at tt, 1.39 /V at ss_hot and
2.08 /V at ff_cold (model bench, sign-off run).

.. figure:: gain.png

   Gain against VCTRL (doc/plot_gain.py, sign-off run, transistors with
   the bias core extracted; model dashed).

4.2 Gain slope against current
------------------------------

The gain of the common source goes as gm squared, and gm grows as the
bias current to a power that depends on the inversion level. The slope
alpha is the gain's change in dB per dB of bias current. It falls from
about 0.9 to 0.5 across the high range, where the 750 um device moves
into moderate inversion, and stays near 1 in the low range. An
exponential current therefore gives a gain that bends slightly at the
top of the high range. The curves come from the model's gain law, which
is fitted to a block run of the RF stage with an ideal bias.

.. figure:: alpha.png

   Alpha against RF bias current (doc/plot_alpha.py, model bench of the
   sign-off run, RF stage schematic).

4.3 Linearity error
-------------------

The dB-linearity error is the distance of the gain from its
least-squares line over VCTRL 0.12 to 1.08 V, the central 80% of the
control range. The worst is 0.56 dB at ss_cold, in the high range (gain
bench, sign-off run, transistors with the bias core extracted), and the
specification allows 1.0 dB.

.. figure:: linearity.png

   Linearity error against VCTRL (doc/plot_linearity.py, gain bench of
   the sign-off run, transistors with the bias core extracted).

5 Wake-up and power-down
========================

5.1 Wake-up
-----------

After PD is released, the reference, the bias core and the RF mirror
start together. The RF bias stays within 5% of its final value from
1.17 us after release at the slowest corner (ss_hot), at every one of
the four wake settings, and the carrier gain 2 us after release is
within 0.001 dB of its final value (wake bench, sign-off run,
transistors with the bias core extracted). The figure shows the RF bias
current at ss_hot, normalised to its final value.

.. figure:: wake.png

   RF bias current after PD release at the slowest corner
   (doc/plot_wake.py, wake bench of the sign-off run, transistors with
   the bias core extracted).

5.2 Power-down
--------------

With PD high every branch is off and the RF bias nodes are pulled to
VSS. The supply current is 0.36 uA at ff_hot, the corner of most
leakage (pd bench, sign-off run, transistors with the bias core
extracted). The bench current into IREF still flows to VSS through its
diode and is not counted. RANGE and PD may be switched while powered.
The RF bias then settles to 5% within 1.04 us and returns to its first
value within 0.072% (toggle bench, sign-off run).

6 Linearity
===========

6.1 Compression
---------------

The output 1 dB compression point at peak gain is 3.40 dBm at ss_hot
(compression bench, sign-off run, transistors with the bias core
extracted), against the specification's 0 dBm. The model gives 3.71 dBm
at the same corner and 6.36 dBm at tt (model bench, sign-off run). The
figure shows the RF stage's gain and phase change against input power
at the bias currents of the model's tables. At the least currents the
stage expands, because a large input raises the mean drain current of a
device biased near threshold, so at 0.18 mA the gain has risen 1 dB by
about -21 dBm of input (the model's table at tt, from a block run of the
RF stage schematic).

.. figure:: amam.png

   AM-AM and AM-PM of the RF stage (doc/plot_amam.py, model bench of the
   sign-off run, RF stage schematic with an ideal bias).

6.2 Spectrum and adjacent-channel power
---------------------------------------

The ACP test signal is 2 Mchip/s O-QPSK with half-sine chips, as in the
O-QPSK PHY for the 2450 MHz band of the *IEEE Standard for Low-Rate
Wireless Networks*, at -6 dBm output and peak gain. ACP is the power in
a 2 MHz band 5 MHz from the carrier, the worse side, relative to a
2 MHz band on the carrier. It reads -40.59 dBc from the model at every
corner (model bench, sign-off run), against the specification's
-40 dBc.

The ideal signal alone reads the same -40.59 dBc. Half-sine O-QPSK has a
constant envelope, so the driver's AM-AM and AM-PM only scale and
rotate it, and the driver adds no measurable spectral regrowth. The
0.6 dB of margin belongs to the signal's own spectrum, and a driver
with any compression would read the same.

.. figure:: spectrum.png

   Output spectrum at -6 dBm and peak gain, tt (doc/plot_spectrum.py,
   model bench of the sign-off run, model).

7 The drawn bias core
=====================

The bias core is drawn by layout/bias_core.py with klayout.db, and `make
layout` writes build/gds/bias_core.gds. It measures 282.3 by 455.7 um
(0.129 mm2) and has one substrate ground. The exponential pair is drawn
ABBA with dummies, the I_P and IMAX units are interleaved in one bank
with dummies, the halves of R2 are drawn A B B A about their tap, and the
divider units alternate main and replica. The picture is made by `make
picture` (doc/plot_layout.py).

.. figure:: bias_core_layout.png

   The drawn bias core (doc/plot_layout.py, from the GDS of `make
   layout`).

signoff/bias_core.toml holds the drawn core on its own. The kit's
KLayout deck and Magic's full rules both find zero DRC errors, LVS
matches the schematic, and the extracted core drives the RF stage at
9.98 mA at tt and 9.67 to 10.39 mA over the corners (row core_imax of
the release run of signoff/bias_core.toml).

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
     - reference, bias core and the RF common source at DC, 31 VCTRL
       points a range
     - bench/model/bias_law.sp
   * - gain law
     - RF stage alone, .ac at 2.44 GHz over its gate bias, ideal VBN and
       VCAS
     - bench/model/rf_gain.sp
   * - AM-AM and AM-PM
     - RF stage alone, 2 dB steps from -40 to +2 dBm at the peak current
       and every 5 dB of current below it
     - bench/model/rf_power.sp

The bench then runs the whole chain's gain sweep with the gain bench's
own deck and prints the largest difference. The model agrees with the
transistors within 0.13 dB at every corner, 0.12 dB at tt (model bench,
sign-off run), against 0.5 dB. Because the gain law is taken with an ideal cascode gate
bias, a bypass too small to ground VCAS at the carrier shows as
disagreement (section 9.2).

9 Verification
==============

9.1 Sign-off
------------

`signoff` is the project's sign-off tool. signoff/schivo.toml runs the
benches of bench/ at the five corners and 30 mismatch samples, with the
bias core extracted from its layout, and holds each figure to the locked
limits. A bench runs at the corners its rows name. signoff/bias_core.toml
holds the drawn core to DRC, LVS, extraction and its own locked limit.
Only a run whose last line is SIGNOFF PASS is signed off. Section 9.4
gives the verdicts of this release.

9.2 Planted faults
------------------

Each fault is a patch that the sign-off applies to a copy of the
project, and each must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Slip
     - Caught by
   * - ref_startup_open
     - the reference's start-up pull-down drains into an unconnected net
     - pivot_clamp (V_P near 0 V)
   * - cascode_bypass_short_side
     - one side of the cascode bypass capacitor typed as 3.2 um for 32 um
     - model_agreement (0.84 dB), while the binding gain rows still pass
   * - pair_gates_swapped (bias_core.toml)
     - the gates of two units of the exponential pair swapped in the
       layout script
     - LVS

9.3 Crossings
-------------

The crossings that CI does not run are made by `make crossings` on the
schematic of this release: fast and hot at 1.62 V, passives against
transistors at the slow and fast corners, and R1 and R2 at opposite
extremes, which moves K about 21% low or 29% high. Every crossing meets
every row. The linearity error is largest at -40 C with K high
(0.68 dB), and the span is least at 85 C with K low (25.4 dB), both from
`make crossings` on the schematic. The
design notes, section 5, give every crossing's figures and the RF
stage's alpha at the ends of each range.

9.4 Release and open items
--------------------------

`signoff run signoff/schivo.toml --release` and `signoff run
signoff/bias_core.toml --release` both end in SIGNOFF PASS, and the
three planted faults are caught. No row stands in signoff/pending. Both
stretch rows are met, the output P1dB with 3.4 dB to spare and the ACP
with 0.6 dB, which belongs to the test signal (section 6.2).

The figures below pass with the least margin in the release sign-off
run, all from transistors with the bias core extracted. The loops bench
opens the loops between the schematic subcircuits, so the phase margin
is of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 35 20 20 25

   * - Figure
     - Worst
     - Limit
     - Row
   * - wake-up, 5% settling time
     - 1.17 us at ss_hot
     - 1.2 us
     - wake_settle (own)
   * - clamped IMAX, sigma over 30 samples
     - 2.41%
     - 2.7%
     - imax_clamp_mismatch_sigma (own)
   * - phase margin of the V-I loops
     - 52.3 deg at ff_hot
     - 45 deg
     - stability
   * - ACP of the test signal
     - -40.59 dBc
     - -40 dBc
     - acp (stretch)
