.. ---------------------------------------------------------------------
.. notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------

===================
Schivo design notes
===================

1 Failures met in the first cut
===============================

Each failure below was seen in simulation of the schematic at tt unless
another corner is named, and each paragraph names the run behind its
figures. Scratch decks were not kept; where a kept bench now gives the
same figure, it is named instead. The fix is in the source.

1.1 Clamp never engaged
-----------------------

The first clamp netlist named its sense node Q inside the subcircuit but
left the IMAX port unconnected, so IMAX never reached the sense node and
an operating point found the bypass fully on with no output current. The
sense copy now drains straight into the IMAX port.

1.2 Pivot 50 mV low from systematic mirror errors
-------------------------------------------------

With a pmos clamp amplifier the sense node sat near 1.3 V while the output
diode sat at 0.74 V, and the pair's output drain sat 0.5 V above its loop
node. Channel-length modulation in the sense copy (+4.7%) and DIBL in the
pair (+5.8%) made the clamp engage near 1.09 V (operating points of the
bias core with ideal V_P and VBN sources in a scratch deck; the same
ratios are now printed by bench/blocks/core_pivot.sp). The clamp amplifier now has
an nmos input, which holds the sense node at the output diode's voltage
when the clamp is engaged. The pair's drains are dealt with in 1.7.

1.3 Limit cycle at peak gain
----------------------------

After a supply ramp at VCTRL 1.2 V the RF current swung between 9.5 and
11.4 mA at about 21 MHz (clamp bench extended to 30 us). The common mode of the pair's gates moved with
it, because the pair's large Cgs couples the common source S into R2. The
I_P loop (tail device and pair) had too little margin: 29 degrees at VCTRL
0 V in the loops bench. The cap at the loop node went from 0.3 to 2 pF and
the tail device from W/L 20/0.5 to 2/2, which gives 75 to 90 degrees over
the corners in the loops bench. A bench that starts from the operating point did not show the oscillation,
because nothing disturbs an unstable equilibrium in simulation. The clamp
amplifier's Miller cap also got a nulling resistor.

1.4 V-I amplifier headroom at 0.08 V input
------------------------------------------

The divider tap reaches 2/3 VOFF (0.08 V) at VCTRL 0 V. A pmos pair with
its well at its source would sit only 0.1 V above the nmos load. The pair
is a low-threshold pfet with its n-well at VDD, so the body effect lifts
its sources and keeps it saturated. pfet_01v8 needs 1.0 to 1.3 V of
source-gate voltage at microamps in this kit (DC sweeps of single devices
in a scratch deck), so every low-voltage pmos
mirror is pfet_01v8_lvt.

1.5 Reference stuck at 0.15 V on a slow ramp
--------------------------------------------

The first start-up circuit sensed the amplifier bias and let the bandgap
stop at V_P = 0.15 V on a 100 us ramp (bench/blocks/ref_startup.sp), where the core has a continuum of
states with equal inputs below PNP turn-on. The start-up now senses the
PNP branch, and one R1 is made 4% longer so the amplifier pushes upward in
that region.

1.6 Carrier bench read -47 dB
-----------------------------

With a 20 ns maximum step the 2.44 GHz carrier was sampled a few times a
period and the stage's response was lost (carrier bench). The carrier bench now starts
from the operating point and runs 40 ns at 10 ps steps, and the wake
bench puts a breakpoint every 10 ps inside each 20 ns burst with a pulse
train and leaves long steps between bursts.

1.7 Clamp not reached at the slow corners
-----------------------------------------

A first attempt to match the pair's drains used a regular-threshold pfet
diode for I_EXP. At ss_cold and 1.62 V that diode dropped the output drain
to 0.28 V, 0.05 V above the common source, so the output device went into
triode. I_EXP at VCTRL = V_P was 0.77 I_P (the pivot check that is now
bench/blocks/core_pivot.sp), the knee moved above 1.2 V, and the RF bias
at VCTRL 1.2 V read 7.8 mA against 8.8 mA (clamp bench, sign-off run). Both pair drains are
now cascoded from the loop node D1, with side 1's cascode diode-connected,
so they sit at the same voltage at the pivot at every supply. The
cascodes are low-threshold to leave the pair 0.2 V of drain voltage. I_EXP
at VCTRL = V_P is now 0.989 to 0.994 I_P over the corners (block bench
bench/blocks/core_pivot.sp, a bare operating point) and IMAX reads 9.29
to 11.00 mA in the clamp bench.

2 Failures met closing the corners
==================================

Each failure below was seen on the schematic unless the extracted core is
named, and each paragraph names the bench behind its figures. Block
benches under bench/blocks are run with `signoff sim` on their own
configuration (bench/blocks/ref.toml, bench/blocks/rf.toml). Scratch
copies of a netlist under build/ were not kept.

2.1 V_P spread in mismatch
--------------------------

V_P spanned 1.080 to 1.172 V over the 30 samples of the clamp bench, a
sigma near 20 mV. About half of the variance was the reference
amplifier's offset, which reaches V_P through 1.14 V / (U_T ln 8), and
half the mismatch between the output mirror and the core mirror, which
reaches V_P one to one. Four times the area in both (pfet_01v8 units of
W = 40 um, L = 6 um) brought sigma to 10.5 mV (bench/blocks/ref.toml,
corner bench, 30 samples), but see 2.2. The fix has three parts: 24 PNP
units against one, so that R0 carries U_T ln 24 and the offset gain falls
by 1.5, an input pair of twice the area, and mirror units of
pfet_01v8_lvt at W = L = 10 um, which run in strong inversion with a
smaller current error for their gate area. Sigma is now 11.8 mV at the
reference alone (same bench, schematic) and 13.2 mV in the clamp bench
with the extracted core (signoff run, 30 samples).

2.2 Reference wake-up slowed by mirror area
-------------------------------------------

With the four-times mirrors the gate node PG carried about 10 pF. After PD
release the start-up pull-down overshoots PG, and the amplifier's 1.9 uA
tail then slews it back, so V_P took 1.7 us at tt and 2.1 us at ss_cold to
settle within 5 mV (bench/blocks/ref_wake.sp). The strong-inversion units
carry less gate area, and the tail is two units (3.7 uA). V_P now settles
within 5 mV in 0.55 to 1.04 us over the corners (same bench).

2.3 Reference parked high on a slow ramp
----------------------------------------

With a tail of three units, or of two with the amplifier load at twice
its first density, a 100 us supply ramp at ss_cold left the reference in
a second state with PG at 0.08 to 0.13 V and V_P at 1.57 V
(bench/blocks/ref_startup.sp, slow ramp). The load was returned to the
first cut's density and the tail kept at two units. Every corner and the
30 samples at ss_cold now start at V_P within 1.13 to 1.18 V (same bench).

2.4 Reference loop margin at ss_cold
------------------------------------

The larger load (W = 22.4 um, L = 5.6 um) put its mirror pole near the
loop's crossing once the tail doubled, and the reference loop kept 47
degrees at ss_cold (loops bench). The load is now L = 2.8 um at the same
density, which gives 59 degrees at ss_cold (loops bench).

2.5 Top of the RF gain law flattened
------------------------------------

At 250 um and L = 0.15 um the common source reached strong inversion with
mobility and velocity-saturation loss near 10 mA. Alpha fell from 0.97 to
0.33 across the high window at ff_cold (bench/blocks/rf_alpha.sp), and
the gain bench read 1.19 dB of linearity error at ff_cold. The common
source is now 750 um at L = 0.18 um, which stays in moderate inversion up
to IMAX, and K was lowered by 18% (R2 of 2 x 98.4 um), so the window spans
fewer dB of current. The rf_alpha bench gives a bend of 0.57 dB at
ff_cold and 0.73 dB with K 29% high for the gain law alone.

2.6 A longer channel starved the cascode
----------------------------------------

Lengthening both RF devices together raised the cascode's gate-source
voltage, so at ss_hot the node X fell to 0.27 V at 10 mA, the common
source left saturation and alpha went negative at the top (rf_alpha
bench, scratch copy). The cascode stays at 250 um and L = 0.15 um.

2.7 The cascode-node pole is a current-density effect
-----------------------------------------------------

A smaller cascode hardly raised the node-X pole, because the drain
junction at X dominates, and it squeezed V(X) at 10 mA. The wider common
source moves the low range toward weak inversion, where alpha is near 1
anyway, and the low window's bend fell from 0.77 to 0.44 dB at ff_cold
(rf_alpha bench).

2.8 Resizing detuned the tank
-----------------------------

Each RF sizing moved the tank by up to 3%, so every comparison was made
with the tank capacitor retuned to the same peak at tt (1.33 pF for the
750 um device).

2.9 Clamp engagement against loop margin
----------------------------------------

The first clamp amplifier had a Miller cap that set both the loop's
margin and how fast the clamp engaged after PD release: 0.8 pF gave 47
degrees at ff_cold and 1.44 us of engagement at tt. The amplifier now has
a degenerated pmos input that drives a diode, which the bypass mirrors,
so VB is a low-impedance node and the one dominant pole is a 0.5 pF cap
at the sense node. The sense node swings only one VSG below VDD before
the clamp engages. With 0.5 pF there the loop kept 85 to 88 degrees, but
with the extracted core and the faster reference the RF bias stayed 5%
above final until 1.37 us after release at ss_hot (wake bench, extracted
core). The cap is now 0.13 pF, which keeps 76 to 81 degrees (loops
bench) and settles every wake setting within 1.16 us (wake bench,
extracted core).

2.10 Clamp cascode bias too low
-------------------------------

The output diode, sense copy and output copy of the clamp are cascoded
from one gate, VCN, against the supply-dependent drain voltages that set
the first cut's IMAX spread. With its diode at L = 4 um, VCN left the
cascoded drains at 0.13 V and the output copy read 2.4% high at tt and
3.8% high at ff_cold (bench/blocks/clamp_chain.sp). The diode at L = 12 um
lifts them to 0.27 to 0.36 V, where each copy is within 0.2% of its drawn
ratio.

2.11 Area at the clamp's mirror nodes slowed wake-up
----------------------------------------------------

The clamp's nodes N and P charge on the least I_EXP after release. Output
pmos at L = 2 um quadrupled the capacitance at P and the low-range
wake-up rose from 0.94 to 1.71 us at ff_cold; N-node units of twice the
area gave 1.52 us at ff_cold (wake bench, scratch copies). Both were
reverted. The wider RF mirror units of 2.5 took the largest mismatch
term down instead, and the clamped current's sigma over the 30 samples is
2.41% (clamp bench, extracted core).

2.12 Node N floated in power-down
---------------------------------

The cascode cut N from its diode in power-down. A pull-down to VSS
defined it but slowed the low-range wake-up at ff_cold from 1.13 to
1.24 us, because N then charged from zero. A switch across the cascode
(XMQN) keeps N diode-connected instead.

2.13 Scratch decks outside sign-off
-----------------------------------

A bare ngspice run of a scratch deck read 9.75 mA where the sign-off run
read 10.02 mA at tt, and aborted at the ss corners on a BSIM4 check in
the reference. A .spiceinit with `set ngbehavior=hsa` and
`set ng_nomodcheck` reproduces the sign-off runs, so block benches are
run through `signoff sim`.

3 Failures met drawing the core
===============================

The bias core is drawn by layout/bias_core.py. Each failure below was
reported by `signoff run signoff/bias_core.toml --only drc,lvs,pex`.

3.1 Poly resistor implant
-------------------------

RPM drawn around each narrow res_high_po was under the deck's 1.27 um
minimum width, and nearby banks came within 0.84 um of each other
(rpm.1a, rpm.2). Each bank now gets one RPM, PSDM and NPC rectangle, and
banks are spaced apart.

3.2 Contacts outside local interconnect
---------------------------------------

The licon and mcon columns on a source or drain stripe use different
pitches (0.34 and 0.36 um), so on a 4 um finger the mcon column reached
beyond the li drawn over the licons (ct.4). The li stripe now covers both
columns.

3.3 Latch-up distance
---------------------

The n-diffusion R2 and the 15 um pair fingers were more than 15 um from a
p-tap (Magic's LU.2). Tap columns now stand beside the diffusion
resistors, and rows taller than 12 um get a second tap strip.

3.4 Series and dummy resistors in LVS
-------------------------------------

Netgen merges series resistors (lengths add, widths must match) and drops
shorted dummies. R2 is drawn as four segments A B B A about its tap, and
the schematic carries the same segments. The res_generic_nd model has no
head resistance, so the split keeps its value. res_high_po has heads of
about 300 ohm, so R1 and the dividers stay single straight bodies, and
the two R1 stand side by side between dummies rather than split into a
common-centroid pattern.

3.5 Narrow poly resistors extract to a fixed-width model
--------------------------------------------------------

The w = 0.35 um res_high_po of the VCAS divider extracts as
sky130_fd_pr__res_high_po_0p35, which LVS accepts. In the extracted core
the divider's ratio moves from 0.8045 to 0.8081 of VDD (operating points of
the divider alone at tt in a scratch deck that was not kept).

4 Finds in the plan
===================

The plan gives rf_mirror's low-range ratio as 1:100. Eight units against
an RF device of 12.5 units is 1:1.5625, which is what the stated currents
need (0.8 mA in, 1.25 mA out), so rf_mirror is built to that.

The plan budgets 0.3 dB of linearity for the cascode-node pole. With
W = 250 um the block bench bench/blocks/rf_stage_ac.sp (schematic, ideal
bias current) shows 3 to 4 dB of gain loss against the gm^2 law at
0.13 mA, which steepens the low end of the low range.

5 Crossing runs outside CI
==========================

These runs use bench/crossings.toml with `make crossings`, on the
schematic of the design of this release (the extracted core cannot be
rescaled). The slow and fast corners run again with R2 scaled in a copy
of ip/ (0.818 at the high-resistor corners, 1.222 at the low ones), so
that R1 and R2 sit at opposite extremes and K is about 21% low or 29%
high. The table gives the figures that `make crossings` printed. The
wake settling time is the worst of the four carrier-free settings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peak gain (dB)
     - Span (dB)
     - Linearity (dB)
     - IMAX (mA)
     - Wake bias (%)
     - Wake, clamp release (%)
     - Wake settling (us)
     - Wake gain (dB)
   * - ff, 1.62 V, 85 C, passives low
     - 14.82
     - 29.47
     - 0.45
     - 9.93
     - 0.082
     - 0.026
     - 0.94
     - 0.006
   * - ss, 1.62 V, 85 C, passives low
     - 14.65
     - 29.60
     - 0.44
     - 9.80
     - 0.001
     - 0.016
     - 1.02
     - 0.001
   * - ff, 1.98 V, -40 C, passives high
     - 18.33
     - 31.34
     - 0.47
     - 10.35
     - 0.018
     - 0.010
     - 1.03
     - 0.000
   * - ss, 1.62 V, -40 C, passives low
     - 16.42
     - 33.93
     - 0.65
     - 9.65
     - 0.007
     - 0.013
     - 0.84
     - 0.001
   * - ss, 1.62 V, 85 C, R1 high, R2 low
     - 15.59
     - 25.44
     - 0.27
     - not run
     - 0.001
     - 0.012
     - 1.08
     - 0.000
   * - ss, 1.62 V, -40 C, R1 high, R2 low
     - 17.34
     - 28.43
     - 0.39
     - not run
     - 0.219
     - 0.019
     - 0.89
     - 0.000
   * - ff, 1.98 V, 85 C, R1 low, R2 high
     - 15.28
     - 30.91
     - 0.42
     - not run
     - 0.101
     - 0.012
     - 0.98
     - 0.008
   * - ff, 1.98 V, -40 C, R1 low, R2 high
     - 17.48
     - 37.98
     - 0.68
     - not run
     - 0.015
     - 0.014
     - 1.12
     - 0.001

Every crossing meets every row. The linearity is largest at -40 C with K
high (0.68 dB) and the span least at 85 C with K low (25.4 dB). The slow
and cold crossing with low passives was added on review of the changed
plan.

The RF gain law alone, fed an ideal bias current (bench/blocks/rf.toml,
rf_alpha bench, schematic), gives the alpha below at the ends of each
window, whose currents come from the gain bench at K = 1.70 /V. The bend
is the largest distance from a straight line that this law gives on an
exact exponential across the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - High window alpha (bottom, top)
     - Low window alpha (bottom, top)
     - Bend, high and low (dB)
   * - tt
     - 0.90, 0.54
     - 1.04, 0.96
     - 0.41, 0.13
   * - ss_hot
     - 0.86, 0.48
     - 1.09, 1.00
     - 0.36, 0.12
   * - ss_cold
     - 0.90, 0.49
     - 1.07, 0.95
     - 0.52, 0.22
   * - ff_hot
     - 0.89, 0.59
     - 1.00, 0.95
     - 0.33, 0.08
   * - ff_cold
     - 0.91, 0.56
     - 1.10, 0.91
     - 0.51, 0.35
   * - ff, -40 C, K 29% high
     - 0.98, 0.57
     - 1.04, 0.92
     - 0.68, 0.40

The budget of the plan is a bend of at most 0.75 dB at ff_cold and with
K 29% high. Before the cascode bypass grew to 8.4 pF (section 6.1), the
parabola estimate d_alpha * L / 12 from the end values gave 0.76 dB with
K 29% high, 0.01 dB over, after three attempts on K (2.3, 1.89 and
1.70 /V). The better-grounded cascode gate lifts alpha at the top of the
high window, and the estimate is now 0.51 dB at ff_cold and 0.72 dB with
K 29% high (window of 17.4 and 21.0 dB of current). The fitted bend is
0.51 and 0.68 dB, and the whole chain reads 0.68 dB there.

5.1 Crossings of the second release
-----------------------------------

`make crossings` was run again once the RF mirror had moved into the RF
block and the 20 ohm gate resistor was in place, on the schematics of
that state: the reference with its resistors as segment strings, and
the RF stage before it was drawn, still with its wire estimates. The
table gives what it printed, in the columns of the table above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peak gain (dB)
     - Span (dB)
     - Linearity (dB)
     - IMAX (mA)
     - Wake bias (%)
     - Wake, clamp release (%)
     - Wake settling (us)
     - Wake gain (dB)
   * - ff, 1.62 V, 85 C, passives low
     - 13.53
     - 29.08
     - 0.45
     - 9.93
     - 0.081
     - 0.007
     - 0.89
     - 0.006
   * - ss, 1.62 V, 85 C, passives low
     - 13.42
     - 29.27
     - 0.44
     - 9.79
     - 0.009
     - 0.015
     - 0.95
     - 0.001
   * - ff, 1.98 V, -40 C, passives high
     - 16.70
     - 30.88
     - 0.48
     - 10.35
     - 0.047
     - 0.022
     - 1.02
     - 0.000
   * - ss, 1.62 V, -40 C, passives low
     - 15.29
     - 33.61
     - 0.65
     - 9.65
     - 0.041
     - 0.018
     - 0.81
     - 0.001
   * - ss, 1.62 V, 85 C, R1 high, R2 low
     - 13.88
     - 25.06
     - 0.27
     - not run
     - 0.012
     - 0.050
     - 1.06
     - 0.000
   * - ss, 1.62 V, -40 C, R1 high, R2 low
     - 15.77
     - 28.07
     - 0.39
     - not run
     - 0.341
     - 0.093
     - 0.83
     - 0.001
   * - ff, 1.98 V, 85 C, R1 low, R2 high
     - 13.96
     - 30.48
     - 0.43
     - not run
     - 0.107
     - 0.021
     - 0.97
     - 0.008
   * - ff, 1.98 V, -40 C, R1 low, R2 high
     - 16.31
     - 37.57
     - 0.69
     - not run
     - 0.028
     - 0.059
     - 1.12
     - 0.001

Every crossing meets every row again. The gate resistor costs about
1.3 dB of peak gain at every crossing and leaves the linearity within
0.01 dB of the first release's. The linearity is largest at -40 C with
K high (0.69 dB), the span least at 85 C with K low (25.06 dB), and the
peak gain least at ss, 85 C with low passives (13.42 dB).

6 Failures met building the model
=================================

6.1 The cascode bypass cost half a dB
-------------------------------------

The model bench takes the RF stage's gain with ideal sources on VBN and
VCAS. Its first run read the model 0.25 to 0.43 dB above the whole chain
at tt, with the largest error at IMAX (model bench, tt). The cascode gate
was bypassed by one 2.1 pF MIM capacitor, 31 ohm at 2.44 GHz, so the gate
moved with the cascode's source through its gate-source capacitance.
Feeding VCAS through 10 kohm in the block run gave the chain's gain within
0.04 dB, which located the loss. The bypass is now four such units
(8.4 pF), the model agrees within 0.12 dB at tt, and the peak gain at tt
rose from 16.60 to 16.91 dB (gain bench, sign-off run). VCAS now charges
four times slower after PD release, but the worst wake settling time stays
1.17 us at ss_hot (wake bench, sign-off run), because the bias core sets
it.

A single capacitor of one side 3.2 um instead of 32 um is the planted
model fault. The binding gain rows still pass with it (16.19 dB peak at
tt), while the model row reads 0.84 dB (gain and model benches on a
patched copy, tt).

6.2 Sampled half-sine chips raised the ACP
------------------------------------------

At 16 samples a chip, the ACP of random chips read 0.63 dB above the
closed form of MSK. Every chip carries the same sampled half-sine pulse,
so the pulse's sampling images add coherently in the adjacent band. The
test signal is made at 128 samples a chip, where the lift is 0.01 dB
(tests/test_acp.py, against the closed form integrated numerically).

7 Failures met drawing the reference
====================================

The reference is drawn by layout/ref.py and signed off by
signoff/ref.toml. It measures 192.0 by 195.0 um. In `signoff run
signoff/ref.toml` the extracted reference reaches the forced run's V_P
after both supply ramps at every corner, with no deviation at the
printed precision, and V_P is 1.1353 to 1.1419 V (refup bench, extracted
layout). The layout failures below were reported by
`signoff run signoff/ref.toml --only drc,lvs,pex`, and the schematic
figures come from bench/blocks/ref.toml run with `signoff sim` at the five
corners.

7.1 PSDM between PNP cells
--------------------------

The kit's PNP cell carries PSDM out to its own edge. At a pitch of 7.0 um
the 6.7 um cells left 0.30 um of PSDM spacing, below the 0.38 um minimum
(KLayout psdm.1, 40 places). The array pitch is now 7.1 um.

7.2 Contacts off the 5 nm grid
------------------------------

The contacts onto the PNP's collector ring were centred 0.3775 um inside
the cell, so snapping their edges to the grid made them 0.175 um long
(KLayout ct.1_b, 140 places). A ground pin centred on such a ring gave a
via1 of the wrong size (KLayout via.1a and Magic's via.1a + 2 * via.4a).
The ring contacts and the pins are now centred on the grid.

7.3 Every resistor segment carries a head
-----------------------------------------

Netgen merges the series segments of the resistor array, but the
extraction keeps each segment with its own contact head of about 300 ohm,
so a string of n segments simulates n - 1 heads above one single body
of the same total length (10% for R1A at 103 segments). The schematic now
lists the segments, with every resistor a whole number of one w = 1 um,
l = 9.45 um segment. From the kit's res_high_po equations at nominal, R0,
R1A, R1B, R_O and R_B lie within +0.63, -0.30, -0.37, +0.28 and 0.00% of
the values they were trimmed at, and R1A stays 4.0% above R1B. With the
segments and without the wire loads, V_P is 1.1353 to 1.1419 V over the
corners (corner bench, schematic), against 1.1335 to 1.1399 V before.
V_P settles after PD release within 0.52 to 1.00 us (wake bench), and
the 30 mismatch samples at tt span 1.1231 to 1.1650 V with a sigma of
11.6 mV (corner bench).

7.4 Forced start-up run that needed the start-up
------------------------------------------------

The first start-up bench forced its reference with .ic in the same run as
the ramps, under uic. The nodes without .ic began at 0 V, so the
amplifier's load pulled PG to VDD and the reference collapsed, and only
the start-up circuit brought it back. With the start-up pull-down open
(the start-up fault applied to a copy, refup bench with --schematic at
tt) the forced copy read 0.9 uV and the bench 81%. The forced copy now
runs first on its own, with its inner nodes held at their settled values
while the operating point is found. With the same fault it holds
1.1419 V, and the bench reads 100% at tt and ss_cold.

7.5 Slow wake-up of the drawn reference
---------------------------------------

On the drawn driver the wake_settle row read 1.37 us at ss_hot and 1.36 us
at ss_cold, against 1.2 us (wake bench, extracted blocks). V_P rose to
about 1.5 V after PD release and came back within 5 mV of final only
1.27 us after it. The block wake bench (bench/blocks/ref_wake.sp) run on
the extracted reference showed the cause. The weak pull-up took about
0.4 us to charge st from 0 V before MS4 pulled at all, and MS4 then drove
PG about 0.3 V below its final level, because NA and NB lag PG behind the
capacitance of the resistor strings and the extracted wiring. The
amplifier's tail then slewed the 6 pF on PG back, and V_P settled after
1.13 us at ss_hot and 1.35 us at ss_cold. In power-down st is now held
high by MPU2, and MS6 opens MS4's source, so the pull starts at release.
MS4 is 3 um long instead of 1 um, which halves its pull. The same bench on
the extracted reference now reads the settling times below.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_P within 5 mV (us)
   * - tt
     - 0.69
   * - ss_hot
     - 0.64
   * - ss_cold
     - 0.84
   * - ff_hot
     - 0.64
   * - ff_cold
     - 0.52

On the whole driver (wake bench, extracted blocks) wake_settle is 0.90 us
at tt, 0.92 us at ss_hot and 1.06 us at ss_cold, and V_P is within 5 mV of final after
0.75 to 0.80 us at ss_hot and 0.80 to 0.84 us at ss_cold over the four
settings. V_P still rises to about 1.5 V for a short time after release. The refup bench still reads 0% at every corner (sign-off
run of the drawn reference).

8 Failures met opening the loops in the drawn core
==================================================

The loops bench opens every loop in a copy of the netlist that the other
benches simulate, so a drawn block's loops carry its extracted
capacitance. Each figure below is from `signoff sim signoff/schivo.toml
BENCH --corner CORNER` with the bias core extracted and the reference
and the RF stage as schematics.

8.1 Command decks lost the coil
-------------------------------

Once the coil moved to the top level, the decks that a command bench
writes held the simulated cells and the top level stripped of all its
includes, so ngspice stopped at the coil instance with an unknown
subcircuit (first loops run at tt). The model bench writes its decks the
same way and stopped there too (its own bias-law deck at tt). The top
level now keeps the include of every file that defines none of the
simulated cells. The model bench's RF stage decks were rewritten for
the block's new ports, with IBIAS driven and the cascode gate brought
out for an ideal source.

8.2 V-I loops short of margin with the extracted wiring
-------------------------------------------------------

Opened between the schematic subcircuits, the V-I loops kept 57.8
degrees at tt (loops bench, schematic core). Opened in the extracted
core they kept 41.0 degrees at tt and 35.0 degrees with 8.1 dB of gain
margin at ff_hot, below the 45 degrees of the stability row (loops
bench, extracted core). The drawn core puts 105 and 126 fF of wiring on
the two amplifier outputs, 33 fF of it between them, and about 80 fF on
each follower's source. At ff_hot the phase of the loop gain then
reached -180 degrees at 22.4 MHz, less than twice the 11.7 MHz unity-gain
crossing (replica loop at VCTRL 0 V).

The Miller cap is now 17 um square instead of 12 um, and the nulling
resistor 20 kohm instead of 8 kohm, which sets its zero just above the
crossing. The same loop now crosses unity at 6.9 MHz and reaches -180
degrees at 41.1 MHz. The V-I loops keep at least 68.8 degrees (ff_hot)
and 15.7 dB (ss_cold), and every loop at least 59.1 degrees and 11.9 dB,
both on the reference loop at ss_cold (loops bench, extracted core, all
five corners). A 32 kohm resistor alone reached 56.3 degrees and 12.2 dB
at ff_hot. Twice the second-stage current reached 58.6 degrees with
16 kohm, and with 24 kohm 65.7 degrees at ff_hot but 9.0 dB of gain
margin at ss_cold (scratch copies of the opened extracted netlist, not
kept).

The V-I stage settles more slowly after PD release with the larger cap,
and the worst wake-up settling time went from 1.149 to 1.155 us at
ss_hot, and at ss_cold from 1.022 to 1.153 us at VCTRL 1.2 V, against
the 1.2 us row (wake bench, extracted core). The step overshoot fell slightly (8.57 to 8.52% at
ff_hot, steps bench, extracted core), and the gain and clamp figures at
tt, ss_hot and ff_cold are unchanged (gain and clamp benches, extracted
core). The extraction numbers the core's devices in a new order, so the
30 mismatch samples at tt are drawn afresh. The clamped current's sigma
over them went from 3.02% to 2.77%, above the 2.7% of its own row both
times, and the worst sample from 9.31 to 10.68 mA (clamp bench,
extracted core).

9 Failures met drawing the RF stage
===================================

The RF stage and its mirror are drawn by layout/rf_stage.py. Each failure
below was reported by `signoff run signoff/rf_stage.toml --only
drc,lvs,pex` on the drawing of its time unless another run is named.

9.1 Cuts off the manufacturing grid
-----------------------------------

The first drawing gave 488 via1 cuts narrower than 0.15 um (KLayout's
via.1a) and 784 places where Magic found two via1 cuts too close
(via.2 - 2 * via.4a). A row of cuts centred between two grid points was
rounded edge by edge to the 5 nm grid, so its cuts came out 0.145 or
0.155 um wide. The new device functions snap each cut's centre to the
grid before drawing it.

9.2 Capacitor plates near their ground line
-------------------------------------------

The metal3 line that joins the bottom plates of the bypass capacitors ran
0.6 um below their MIM layer, where Magic asks 1.34 um to unrelated metal3
(capm.11, 264 places). The line now runs 1.6 um below.

9.3 Wire estimates in the drawn schematic
-----------------------------------------

LVS refused the schematic's five wire-estimate capacitors as ideal
elements, so they are removed and the extraction supplies the wiring,
which is far above the estimates. The table below gives the totals from
`signoff extract signoff/rf_stage.toml` on the final layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - G
     - 40
     - 114
     - 83 to VSS, 22 to X
   * - X
     - 20
     - 217
     - 140 to VSS, 46 to LX, 22 to G
   * - LX
     - 30
     - 163
     - 73 to VSS, 46 to X, 30 to RFOUT
   * - VCAS
     - 50
     - 444
     - 401 to VSS
   * - RFOUT
     - 20
     - 39
     - 30 to LX

9.4 The drawn LX load detuned the tank
--------------------------------------

With the 1.33 pF tank capacitor, the extracted block peaked at 2.41 GHz
at tt, 2.30 GHz at ss_hot and 2.53 GHz at ff_cold, against 2.49, 2.375
and 2.625 GHz for the schematic, and its gain at 2.44 GHz at ss_hot fell
from 14.13 to 12.99 dB (rf bench, `signoff sim signoff/rf_stage.toml rf`,
extracted and with --schematic). The extra 0.13 pF on LX moved the tank
down by 3.2%. XCT came down to 24.2 um (1.19 pF), which puts the peaks back at
2.49, 2.38 and 2.62 GHz and gives 13.59 dB at ss_hot (sign-off run of
signoff/rf_stage.toml, extracted). The rf bench prints the peak as
tune_ghz.

9.5 Buses over the gate straps
------------------------------

The first drawing carried the source and drain buses of the common
source and the cascode across their metal1 gate straps. That put 26 fF
between G and X, which the stage's gain multiplies at the input, and
88 fF between G and VSS. Kept to the fingers, the buses give 22 and 83 fF
and the gain at tt rises by 0.07 dB to 15.01 dB (rf bench, extracted).
The narrower buses still carry 10 mA (section 10.1).

9.6 A peak-frequency measure that found nothing
-----------------------------------------------

A measure of the frequency where the gain equals its own maximum found
nothing at tt and ss_hot, because the sweep reaches its maximum at one
point and never crosses it. The rf bench takes the largest point of its
5 MHz sweep instead.

9.7 Block benches on the old ports
----------------------------------

The RF block decks under bench/blocks still placed rf_mirror and
rf_stage as separate blocks with the old ports, and ngspice stopped with
"Too few parameters for subcircuit type rf_stage" (rf_alpha block bench,
tt). The decks now place the block with its eight ports and the coil
between LX and the supply whose current they measure, and bench/blocks/rf.toml
lists all five, which run at tt. They probe the schematic's devices, so
they simulate the schematic, which now has neither wire loads nor the
tank capacitor of 1.33 pF: the rf_alpha bench finds the peak at 2.59 GHz
at tt (schematic).

10 Drawn RF stage
=================

10.1 Paths sized for 10 mA
--------------------------

Drain, source and supply paths follow the DC current-density rule of the
kit's technology LEF for the sky130_fd_sc_hd library (DCCURRENTDENSITY
AVERAGE at a junction temperature of 90 C): 2.8 mA/um on metal1 and
metal2, 6.8 mA/um on metal3, and 0.29 and 0.48 mA a cut for via1 and
via2. The table below gives each path of the 10 mA stage current, and of
the 10.8 mA on VSS with the reference current, at 85 C.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
   * - each source or drain stripe (0.27 mA)
     - metal1, 0.29 um; 14 via1 cuts to its bus
     - 0.81 mA; 4.1 mA
   * - source bus and drain bus (X) of the common source
     - metal2, 4.8 um
     - 13.4 mA
   * - X between the rows
     - metal2, 15.7 um
     - 44 mA
   * - source bus up to the VSS line
     - metal2, 8 um; 200 via2 cuts
     - 22 mA; 96 mA
   * - VSS line to the spine
     - metal3, 4 um; metal2, 4 um, with 50 via2 cuts at the spine
     - 27 mA; 11.2 mA; 24 mA
   * - VSS spine
     - metal3, 2 um
     - 13.6 mA
   * - cascode drain bus down to the LX line
     - metal2, 15.7 um; 390 via2 cuts
     - 44 mA; 187 mA
   * - LX line from the coil to the cascode
     - metal3, 4 um
     - 27 mA

10.2 Source-bus drop and the mirror offset
------------------------------------------

The common source's source bus is metal2 (0.125 ohm/sq in the same LEF),
4.8 um wide and 48.5 um long over the upper half of its 38 source
stripes, and it drains up to VSS through an 8 um exit at its centre. The
mirror's reference units join this bus by a metal3 tap wire (0.047 ohm/sq)
from the source bus of unit 1, which is the one unit on in the high
range. The tap lands where the bus potential, plus the drop of the
reference's own 0.8 mA in the tap wire, equals the current-weighted mean
of the stripes at IMAX. `make layout` finds that point from the drawn
geometry, treating the bus as a line along its length, and prints the
figures below.

.. list-table::
   :header-rows: 1

   * - Figure at 10 mA
     - Value
   * - far end of the bus above the exit
     - 1.135 mV
   * - current-weighted mean of the source stripes above the exit
     - 0.623 mV
   * - tap, left of the exit
     - 2.37 um
   * - tap wire, metal3 and via2
     - 0.414 ohm
   * - reference sources against the stripe mean, high range
     - -0.2 uV
   * - reference sources against the stripe mean, low range (1.25 mA)
     - +0.32 mV

The reference units carry the same current per finger as the common
source, whose gm/I_D is 12.7 /V at 10 mA and 19.8 /V at 1.25 mA
(rf_stage_ac block bench, schematic, tt). Joined at the exit, the
reference would sit 0.62 mV below the stripes' mean, and the stage would
carry 0.8% less than its ratio at IMAX. With the tap the high range has
no offset. In the low range the bus drop falls eightfold while the tap
wire still carries 0.8 mA, so the stage runs 0.6% above its ratio there.
Capacitance-only extraction shows none of this.

With the mirror units 1.5 times larger (section 11.1) the reference
carries 1.2 mA, and `make layout` now prints 1.107 mV at the far end,
0.612 mV for the stripes' mean, a tap 0.67 um left of the exit on
0.432 ohm of wire, -0.2 uV in the high range and +0.46 mV in the low
range, where the stage runs about 0.9% above its ratio. With four units
in the low range (section 14.1) the stage carries 2.5 mA there, and
`make layout` prints +0.40 mV.

10.3 The planted bypass fault on the drawn block
------------------------------------------------

With the block drawn, a slip in the schematic alone would be caught by
LVS (XCC's area of 409.6 um2 against 4096 um2 drawn). The planted fault
therefore makes the same slip in the layout script, so that only the
model can catch it. On a patched copy rebuilt with `make layout`, LVS
passes and the model row reads 1.16 dB at tt, against 0.15 dB on the
clean design (model bench, extracted RF block and bias core).

11 Clamped current in mismatch on the drawn driver
==================================================

With all three blocks drawn, the relative sigma of the clamped current
over the 30 samples of the sign-off run read 3.58% against the 2.7% of
its own row (clamp bench, every block extracted). Each redrawing
numbers the devices afresh and so draws new samples. The same row read
2.26% to 3.02% in single-bench runs between the drawing steps (clamp
bench at tt, every block drawn so far extracted), so 30 samples cannot tell a sigma of 2.7% from one of 3%.
`make montecarlo` on the drawn driver (clamp bench at tt, every block
extracted) gave 2.99% over 300 samples (mean 9.985 mA, least 9.18 mA,
most 10.84 mA) before the reference's start-up change, and 2.65% on the
circuits of the third landing, before the resizing of section 11.1, whose added devices
draw every sample afresh (mean 9.989 mA, least 9.302 mA in sample 132,
most 11.073 mA in sample 119; V_P mean 1.1378 V, sigma 11.3 mV, least
1.1078 V in sample 247, most 1.1677 V in sample 81). The design
therefore sits at the 2.7% that the plan budgets at one sigma, and 30
samples can read well above it.

The contributions were measured by growing one group of devices
sixteenfold in area (four times in width and length) in a copy of the
schematics and repeating 100 samples of the clamp's operating point at
tt. The draws of every other device stay the same, so each contribution
is the difference of squares against the unchanged copy, whose sigma is
2.58% (0.258 mA).

.. list-table::
   :header-rows: 1

   * - Devices grown
     - Sigma with them grown
     - Their contribution
   * - clamp's nmos mirror (MO, MS, MG units, 2/2 um)
     - 2.13%
     - 1.46%
   * - RF mirror reference unit and common source
     - 2.15%
     - 1.43%
   * - clamp's output diode and output copy (MP, MPO)
     - 2.44%
     - 0.84%
   * - IMAX units of the bank
     - 0.254 mA, with the mean moved to about 9 mA
     - under 0.5%
   * - the rest, mostly the IREF bank, by difference
     -
     - 1.26%

The clamp's nmos mirror is the cheapest lever, since four times its area
halves its share, but its node N sets the clamp's engagement and the
low-range wake-up, which have little margin left. The RF mirror's share
falls only with more reference current at the same channel length.

11.1 Clamped current in mismatch, resized
-----------------------------------------

The shares were measured again more finely, in copies of the schematics
in which one group's threshold mismatch was divided by 10,000 through
the models' mult parameter. The operating point is unchanged and the
draws are the same, so each share is the sigma of the sample-by-sample
difference against the unchanged copy (clamp_op block bench,
bench/blocks/clamp.toml, 100 samples at tt, schematic). The kit's
mismatch constant for pfet_01v8_lvt is 10.89 mV um, not the 5.9 mV um
of pfet_01v8, which is why the pmos output diode ranks second. The table
gives the shares before and after the resizing.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - RF mirror unit 1
     - 1.60%
     - 1.50%
   * - pmos output diode (MP)
     - 1.46%
     - 0.94%
   * - clamp nmos units (MO, MS, MG)
     - 1.20%
     - 0.47%
   * - IREF bank nfets and pmos diode
     - 1.00%
     - 1.00%
   * - IMAX units
     - 0.49%
     - 0.49%
   * - common source
     - 0.48%
     - 0.48%

The clamp's nmos units are 1/4 um at the same gate area, so gm/I falls
from 9.4 to 4.3 /V at 5 uA (one diode-connected unit alone at tt,
schematic) and N carries no more capacitance. The output copy
is 1:8 into four diode units, because the pmos mirror's error falls
only with current or channel length, and a longer output device slows
the low-range wake-up (1.045 us against 0.923 us at ss_cold with
L = 2 um, schematic). The RF mirror units are 1.5 times larger at the
common source's current density (1:8.33, 1.2 mA of IBIAS at IMAX),
which costs 0.45 mA of supply current: 11.45 mA at tt against the
13 mA limit (supply bench, sign-off run, every block extracted). The
wider output copy also raises the power-down leakage from 0.36 to
0.54 uA at ff_hot (pd bench, same run).

This changes numbers of the plan (architecture, sections 3 and 5). The
RF mirror is 1:8.33 to the common source in the high range and 1:1.04
in the low range, not 1:12.5 and 1:1.5625. Its reference carries
1.2 mA at IMAX, not 0.80 mA, so the supply current at peak gain is
11.45 mA against the 11.15 mA budgeted, and with the digital mode's
DAC it will sit near 11.47 mA rather than under 11.2 mA. The power-down
leakage of 0.54 uA exceeds the 0.5 uA budgeted for the IP beside the RF
pair, within the 2 uA of the specification.
Three attempts were recorded on the way: the nmos units and the 1:8
copy alone gave 2.42% (clamp_op block bench at tt, schematic, 100
samples), a longer output diode
on top of them cost too much wake-up, and the larger RF units on top
of the first gave 2.26% (same bench) but bent the gain law (section
11.2).

`make montecarlo` on the final circuits gives 2.19% over 300 samples
(mean 9.9965 mA, least 9.466 mA in sample 264, most 10.632 mA in sample
120; V_P mean 1.1378 V, sigma 11.3 mV), and the clamp bench reads
2.07% over its 30 samples (clamp bench at tt, every block extracted).

V_P spreads wider than the plan's 25 mV share of the pivot budget for
the reference (architecture, section 5): its sigma of 11.3 mV is 34 mV
at 3 sigma, and the 300 samples span 1.108 to 1.168 V (same run). Every
sample still lies within the pivot rows' 1.09 to 1.19 V, so the 50 mV
window holds with the reference taking more than its share.

11.2 Output fingers in another width bin
----------------------------------------

With the output mirror's fingers widened to 6.21 um, the gain law bent
by 0.85 dB at VCTRL 0 V and the linearity at ss_cold rose from 0.59 to
0.68 dB (gain bench, every block extracted). The output current read
9.5% under its drawn ratio at the bottom of the law and 2.2% under it
at the top, because the kit's models are binned by width and the 4 um
diode fell in another bin. 59 fingers of 4.02 um restore the law, with
0.591 dB at ss_cold. One extra IMIN unit (XMIM, half a bank unit) joins
IBIAS beside the bank's, so IMIN stays near the plan's IMAX/300 with the
RF mirror at 1:8.33: the two carry 2.52 and 1.33 uA, which the RF
mirror makes 32 uA of RF current at 10.00 mA, IMAX/313 (gain deck at
VCTRL 1.2 V and tt, schematic, device currents).

11.3 Longer units near triode
-----------------------------

With the cascode bias diode at 1 um, the 1/4 um units' drains sat
0.07 V below their saturation voltage at every corner. The diode is now
0.75 um wide, which lifts the drains to 0.31 V (ff_cold) to 0.48 V
(ss_hot), between 2 mV (ff_cold) and 32 mV (ss_hot) above the units'
saturation voltage (clamp_op block bench, which prints the headroom,
schematic, every corner). The units are in saturation at every corner,
with little to spare when cold.

12 Trapezoidal ringing in the carrier-free wake runs
====================================================

In the low range at ss_cold the RF bias of the carrier-free wake run
alternates by about +0.7% and -2% of final on successive 50 ns time
steps between 1.1 and 1.98 us after release, and the wiggle stops at the
breakpoint of 1.98 us, where the step falls and the trace settles within
0.03% (wake bench, sign-off run, every block extracted). A swing that
changes sign on every step and stops with a shorter step is the
trapezoidal rule's numerical ringing on a stiff node, not the circuit.
It set the worst wake_bias figure (0.45% against 5%).

The carrier-free runs now integrate with gear, and the same trace turns
over three times between 1.1 and 1.98 us instead of on every step. The
wake_bias figure at ss_cold fell from 0.446% to 0.002% and wake_settle
from 1.057 to 0.976 us, because the ringing had reached -4.0% of final
at 1.13 us (wake bench at ss_cold, every block extracted). The burst
runs keep the trapezoidal rule, because gear damped the tank at the
20 ps grid and read 0.1 dB less gain (a copy of the wake deck at tt,
every block extracted).

13 Sign-off time with every block drawn
=======================================

13.1 Operating points that never converge directly
--------------------------------------------------

Every operating point of the driver missed the direct Newton solve and
fell back to dynamic gmin stepping, about 440 iterations and 1.3 s at
tt with every block extracted (whole chain, VCTRL 0.6 V, high range,
five operating points in one deck, ngspice rusage). Block by block on
the schematics at tt, the RF stage alone converges directly in 49
iterations, the bias mirrors in 8 and the exponential generator with
ideal input currents in 68, while the reference alone and the V-I stage
alone both need gmin stepping.

The V-I cell with its amplifier shows the cause (the cell alone at tt,
schematic, ngspice rusage). With an ideal
amplifier in its place (a controlled source of gain 10^4) the cell
converges directly in 9 iterations, and with the real amplifier it does
not converge in 1000. A .nodeset on the amplifier output GATE lets it
converge only when GATE starts between about 0.975 and 1.1 V, against a
solution of 0.9704 V. From 0.965 V or 1.2 V Newton falls into a limit
cycle. The loop's gain is high enough that a step from anywhere else
throws the amplifier's output stage into saturation. Device sizes
moved off their bins by 0.01 um change nothing, so no model
discontinuity is involved. A regular-threshold follower MF is part of
it, because the cell converges in 16 iterations with MF as a
low-threshold device, but the whole chain still needs gmin stepping then
because of the reference's own loop. A dc sweep of VCTRL, which starts
each point from the last one 40 mV away, misses the direct solve at
every point as well, so continuation does not help.

Under the kit's compatibility mode (ngbehavior=hsa, which the sign-off
sets), a .dc sweep even restarts gmin stepping at every point: a dc
sweep of the bias law took 57 s against 7 s without the mode, and
.option itl2=400 made it slower (96 s, bias-law deck at tt, every block
extracted).

A .nodeset of every node, taken from one solved point at VCTRL 0.6 V,
was tried in the model bench's bias-law sweep. With KLU the nodeset
cannot be placed ("the needed element doesn't exist in the matrix"),
and the deck ran out of memory. With Sparse 1.3 and the direct solve
allowed again, only 3 of 62 points still needed gmin stepping, but the
sweep took 49 s against 31 to 63 s with KLU and no nodeset, and IBIAS
differed by up to 0.009% (bias-law deck at tt, every block extracted),
so the nodeset was dropped.

Every configuration solves with KLU, which halves the cost of each
iteration on the extracted netlists, and skips the direct attempt
(noopiter) wherever it starts from the simulator's own guess, since
from there it never succeeds. An operating point of the whole chain
then takes 0.50 s at tt against 1.34 s, with V_P, IBIAS and every gain
point equal to the last printed digit (gain bench at tt, points.txt
compared line by line).

The KLU failure above had a plain cause: a nodeset needs a diagonal
element in the matrix, and a net that only sources touch (such as VREF,
between the supply source and the bench's IREF source) has none. With
the nets that the bench's sources touch left out, the nodeset places. The benches that sweep operating points now seed them
(schivo.deck.seed, with a test on a small deck in tests/test_deck.py):
one point of the bench's own deck, VCTRL 0.6 V in the high range, is
solved by gmin stepping as before, every net of that solution becomes a
.nodeset (628 nets in the gain deck, device-inner nodes and the nets
that the bench's sources touch left out), and the deck then solves each
point directly from it. The seed is solved without any nodeset, so a
dead reference would seed a dead sweep, which the V_P rows would show.
The gain, stability and loops benches and the model bench's bias-law
and whole-chain runs are seeded. The startup, clamp and wake benches are
not, since their figures show start-up or follow a supply ramp, nor are
the benches that solve one operating point before a transient, where a
seed would cost as much as it saves.

Newton stops at the first iteration within reltol. At the default of
1e-3 the seeded gain sweep came within 0.5 mV of the gmin-stepping
solution at the RF stage's cascode source, inside that tolerance, and
the low range's gain moved by up to 0.093 dB. The gmin-stepping
solution equals one at reltol 1e-6 to the last printed digit, since its
last steps start next to the answer, so the seeded decks run at reltol
1e-5. Compared with the same deck run without the nodeset at tt, every
block extracted:

.. list-table::
   :header-rows: 1

   * - Run
     - Largest difference, seeded against gmin stepping
     - Direct solves
   * - gain bench, 62 points
     - 0.0007 dB of gain, 1.0e-5 of the RF current, V_P to the last
       printed digit
     - 59 of 62, about 10 to 30 iterations each against about 330
   * - stability bench, 12 ac runs
     - every mu to its four printed digits
     - 10 of 12
   * - loops bench, 10 loops and settings
     - 0.001 deg of phase margin, 0.001 dB of gain margin
     - 20 of 20
   * - model bench, bias law, 62 points
     - 5.6e-6 of IBIAS, VCAS and V_P to the last printed digit
     - 59 of 62
   * - model bench, whole chain, 32 points
     - 0.0003 dB
     - 31 of 32

The points that miss the direct solve fall back to gmin stepping as
before. The crossings' gain bench runs the same command on the
schematics, and at ss_hot_passive_low it solved 60 of 62 points
directly (`signoff sim bench/crossings.toml gain`, schematic). An operating point alone, ten points of the gain deck in one
run, took 0.25 s a point seeded against 0.9 s by gmin stepping, at tt
with every block extracted.
The seeded cost grows with the number of nets set: with only the 65
labelled nets of the extraction set, a point took 0.13 s, but which nets
carry labels depends on the extraction's naming, so every net is set.

13.2 One operating point a point
--------------------------------

An ac analysis solves its own operating point, so the gain bench's op
before each ac point solved every point twice. With the option
keepopinfo each ac analysis leaves its operating point as a plot of its
own, from which the gain, stability and loops benches now read V_P and
the RF current. The gain bench's points are unchanged to the last
printed digit at tt.

13.3 Time steps of the transient benches
----------------------------------------

Most transient benches read a figure from a settled stretch, yet kept
the small largest step that their fast events need over the whole run.
The clamp, supply, power-down, drawn-core, start-up and reference
start-up benches now let the step grow to between 100 and 500 ns there,
with gear integration so that the long steps do not ring. The step bench
keeps about 5 ns steps only in the first microsecond after each step,
from a grid of breakpoints, because ngspice cuts its step to a tenth of
the grid spacing after every breakpoint. Each figure at tt stayed within
its noise, and the clamp bench reads the same to the last digit over
its 30 samples at 14.4 s a sample instead of 21.1 s (clamp bench, tt,
every block extracted). The start-up figure at ff_cold moved from
0.019% to 0.014% (start-up bench, every block extracted), because the ramped and forced copies are still
converging at the end of the span and the move is the size that the
solver change alone gave on the wake figures.

The wake bursts are 12 ns instead of 20 ns and the carrier run ends at
25 ns instead of 40 ns. Their gains agree with the longer runs within
0.002 dB, because the tank settles within a few nanoseconds (wake and
carrier benches, tt, every block extracted). A 40 ps grid in the bursts
halved their cost but moved each burst's gain by 0.03 dB, and a 50 ns
largest step between bursts left the low range 0.044 dB short at 2 us
at ss_cold, so both were dropped at first. The 40 ps grid was taken
back later, because wake_gain is the difference of two bursts, which
stays within 0.008 dB of the 20 ps grid's (wake bench at tt, every
block extracted).
Start-up spans cut to 10 and 110 us raised the start-up figure at tt
from 0.014% to 0.025%, which the original run's own trace also reads
at 10 us, so the spans stay at 20 and 120 us.

13.4 Model bench
----------------

The model bench took 506 s of CPU at tt even after the move to KLU,
against 240 s in the plan. Eight power transients of 176 ns took most
of it, and the gain sweep of the whole chain paid twice for each
operating point. The chain is now compared with one ac analysis a
point at 16 points a range, 80 mV apart and 20 mV off the law's grid,
in a process of its own beside the block runs. The power tables come
from a staircase of 15 levels with steps of 4 to 6 ns, 8 dB of current
apart, all run in one ngspice process with alterparam and reset, so the
kit's models load once. The bench then took 228 s of CPU at tt and at
ss_cold alone on the machine (model bench).

In the clean-clone run with seeded operating points, on a machine
running 1.45 to 1.6 times slower than usual (section 13.6), the model
bench took 268 to 302 s a corner against the 4 minutes that the plan
allows, and its power staircases 206 s of the 279 s at tt. A largest
step of 20 ps instead of 10 ps halved their cost but moved the AM-PM
tables by up to 3 degrees and the AM-AM tables by up to 0.06 dB (power
staircases at tt, RF block extracted), so the step stays. The
staircases now run in two ngspice processes side by side, alternate
tables in each, since the whole-chain run has ended by then. The AM-AM
table and every printed figure are unchanged to the last digit, and the
bench took 145 s wall and 221 s of CPU at tt, alone on the machine
(model bench, every block extracted).

A drive ramped at 0.25 dB/ns read the gain 0.12 dB high at +2 dBm
against steps of 8 ns, and 0.23 dB high at 0.5 dB/ns. The output lags a
growing envelope by about 0.5 ns, and the lag changes as the stage
compresses, so normalising to a small-signal point does not remove it.
The staircase agrees with separate runs of 8 ns steps within 0.046 dB
and 0.12 degree at every table (RF block extracted, tt, peak table at
0.803 mA of IBIAS). The gate's bias network settles more slowly at low
current, so steps are 4 ns at 0.9 mA and above, 5 ns down to 0.25 mA
and 6 ns below, and 4 ns steps read 0.086 dB off at 0.18 mA.

Two bias cores on one reference, meant to give both ranges from one
operating point, were slower still, settled V_P at 0.935 V instead of
1.133 V at ss_cold (a copy of the bias-law deck, every block
extracted), and were dropped.

13.5 Independent bias law
-------------------------

The bias law used to come from the whole chain at the same 31 VCTRL
points where the model was then compared with it, so the comparison
tested only the RF block's gain law. IBIAS now comes from the reference
and the bias core driving the RF block's mirror alone. The mirror is
cut from the extracted netlist by dropping every part joined to RFIN,
RFOUT or LX through anything other than a capacitor. The RF current
follows from the RF block's own IBIAS sweep in each range, and the
chain is compared at 0.02 to 1.18 V, 20 mV off the law's grid. With R2
of the exponential generator 10% long in the schematic and the layout
script, the chain and the model both move by 1.67 dB and still agree
within 0.19 dB, while the unfaulted model disagrees with the faulted
chain by 1.79 dB (model bench at tt, every block extracted). The model
therefore follows a real change of the bias core, because it is fitted
to the same extracted core. model_agreement now tests the split into
block runs and the interpolation between the law's points, and the bias
core's own figures stay with the gain and clamp rows.
The model's agreement at tt moved from 0.154 to 0.189 dB with the new
grid, which now holds points that the fit never saw (model bench at tt,
every block extracted, before the resizing of section 11.1; 0.168 dB
after it in the sign-off run).

The bias-law deck drove VCTRL directly, while the gain bench and the
whole-chain run drive it through 1 kohm, whose drop (about 3.6 mV at
1.2 V) set the law's VCTRL apart from theirs. It now drives it through
the same 1 kohm. The model's agreement at tt went from 0.168 to
0.154 dB and k of the high range from 1.666 to 1.661 per volt (model
bench at tt, seeded, every block extracted, before and after).

13.6 CPU by bench and the clean-clone run
-----------------------------------------

The table gives each bench's CPU (user seconds) at tt, from `signoff sim
signoff/schivo.toml BENCH --corner tt` on the original decks and on the
decks of this release, each time with the benches run in three lanes at
once on the 8 cores, so both columns carry the same kind of load. The
clamp bench runs its 30 mismatch samples, and compression and stress
run at tt here, where the sign-off runs them at ss_hot and at the fast
corners. CPU on this machine moves by 20% or more with load, so the
figures compare the two columns and no more.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - model
     - 652.8
     - 237.6
   * - clamp, with 30 samples
     - 601.7
     - 232.1
   * - wake
     - 260.4
     - 117.4
   * - startup
     - 185.5
     - 108.7
   * - gain
     - 181.1
     - 85.0
   * - compression (deck unchanged)
     - 146.8
     - 163.0
   * - stress
     - 122.4
     - 115.5
   * - steps
     - 79.4
     - 39.3
   * - toggle
     - 77.5
     - 48.0
   * - carrier
     - 71.9
     - 40.1
   * - loops
     - 64.9
     - 39.8
   * - stability
     - 36.9
     - 27.3
   * - supply
     - 30.7
     - 18.7
   * - pd
     - 24.8
     - 17.0
   * - all
     - 2,536.9
     - 1,289.7

A clean clone's `bash .ci/run` with an empty HOME took 46 min 51 s and
11,500 s of CPU before. On the commit of this release's circuits it
took 13 min 20 s on 8 cores and 4,436 s of CPU in all, pytest and the
datasheet's plots included, with SIGNOFF PASS on all four
configurations (schivo.toml 544 s for its rows and 152 s for its
faults). The carrier bench now ends at 17 ns and takes its gain over
the last 20 periods, which moved the carrier gain at tt from 14.984 to
14.979 dB (carrier bench at tt before the change and in the sign-off
run, every block extracted).

Seeding the operating points (section 13.1) was timed the same way,
the commit before it and the commit with it each in three lanes
(model; gain then stability; loops then carrier) at tt: gain 79.0 s
against 53.2 s, stability 28.1 s against 32.9 s, loops 39.9 s against
37.6 s, model 198.1 s against 198.5 s, and carrier, which did not
change, 36.9 s against 41.9 s. Only the gain bench gains clearly. The
others spend most of their time in ac sweeps of many frequencies or in
the model's power transients, and the seed's own run (about 3 s) takes
back part of what the faster points save: the stability deck alone,
run twice side by side, took 19.7 s unseeded against 11.2 s seeded
plus 3.0 s for its seed.

A clean clone's `bash .ci/run` on the commit that seeds the operating
points took 17 min 42 s on 8 cores and 4,898 s of CPU (4,744 s user,
154 s system), with SIGNOFF PASS on all four configurations
(schivo.toml 714 s for its rows and 215 s for its faults). The machine
was slower during that run: four unchanged copies of the gain deck run
side by side, the same decks and the same load as an hour before, took
38 to 78 s against 26 to 52 s, 1.45 to 1.6 times as long. The
three-lane timings above show no bench slower with the seeding beyond
the spread of the unchanged carrier bench, so the rise from 13 min 20 s
is taken to be the machine's.

The run of the final commit, with the model's power staircases in two
processes, took 17 min 56 s and 4,929 s of CPU (4,774 s user, 155 s
system), SIGNOFF PASS on all four configurations (schivo.toml 770 s for
its rows and 173 s for its faults), and the model bench 215 to 238 s a
corner against 268 to 302 s in the run before. The same four copies of
the gain deck took 40 to 93 s just after it, 1.5 to 1.9 times their
time earlier that day.

The model rows stand first among the project's own rows in
signoff/schivo.toml, because the sign-off started each bench's runs in
the order of the rows, and the model bench at the slow corners had been
the last run to finish. The clamped-current rows moved with the
resizing of section 11.1, not with the benches: the clamped current at
tt is 9.996 mA against 9.982 mA, the supply current 11.45 mA against
11.00 mA, and the power-down current 0.54 uA against 0.36 uA at
ff_hot.

14 The gain range as used
=========================

14.1 A hole between the ranges
------------------------------

With eight mirror units in the low range, the low range's gain at VCTRL
1.2 V lay below the high range's at 0 V at three corners: -1.32 dB at
tt, -4.06 dB at ss_hot and -1.92 dB at ff_hot (gain bench of the
previous release's sign-off run, every block extracted). No setting gave
a gain inside that hole, although gain_span counted it. The high range
covers K V_P nepers of current, and K is least when hot (1.39 /V at
ss_hot), so its bottom sat at 2 mA there while the low range, an eighth
of the high range, topped at 1.24 mA.

The span is the high range's width plus the low range's width less the
overlap. A smaller range step moves gain from the span to the overlap,
and a larger K widens both ranges. The steps were tried on the
schematics at three to five corners each, with the edits in a copy of
ip/ (gain bench, schematic). The table gives the binding corner, ss_hot.

.. list-table::
   :header-rows: 1

   * - Design
     - Overlap at ss_hot (dB)
     - Span at ss_hot (dB)
   * - eight units, K 1.70 /V
     - -3.88
     - 27.65
   * - four units, K 1.70 /V
     - 1.54
     - 21.37
   * - four units, R2 5% longer
     - 2.15
     - 22.09
   * - four units, R2 10% longer
     - 2.77
     - 22.82

Four units alone lose the span at ss_hot, and 5% more R2 leaves it at
22.09 dB. The design takes four units and R2 10% longer (K 1.87 /V by
design, 1.85 /V fitted at tt with the foot switch of section 14.3).
Extraction lowers the gain at the least currents by 1 to 3 dB, which
widens the span of the drawn driver.

The table gives the drawn driver before and after the change (gain
bench, the previous release's sign-off run and this release's, every
block extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Overlap before (dB)
     - Span before (dB)
     - Overlap (dB)
     - Span (dB)
     - Linearity (dB)
   * - tt
     - -1.32
     - 31.50
     - +6.05
     - 27.17
     - 0.54
   * - ss_hot
     - -4.06
     - 29.82
     - +3.31
     - 24.85
     - 0.48
   * - ss_cold
     - +0.48
     - 34.05
     - +8.04
     - 29.66
     - 0.72
   * - ff_hot
     - -1.92
     - 29.03
     - +4.88
     - 24.85
     - 0.41
   * - ff_cold
     - +2.72
     - 35.05
     - +9.96
     - 31.02
     - 0.65

The linearity error grows with K at the cold corners, from 0.59 to
0.72 dB at ss_cold, against 1.0 dB. The wake-up settles more slowly,
because the pair runs at less current at VCTRL 0 V. The slowest 5%
settling time went from 1.011 us (ss_cold) to 1.103 us (ff_cold),
against the 1.2 us of wake_settle.

This changes numbers of the plan (architecture, sections 3 and 4). The
RF mirror is 1:2.08 to the common source in the low range, four units
on, so the RANGE step is 4 rather than 8 and the low range carries
2.5 mA at IMAX. K is 1.87 /V at 27 C by design rather than 1.70 /V, and
the fitted K runs from 1.56 /V at ss_hot to 2.30 /V at ff_cold (model
bench, sign-off run). The digital mode gives up the gain below V_OFF
(0.128 V at every corner, the gain bench's seed). Read off the low
range's gain points, that is 2.11 dB at ss_hot and 2.05 dB at ff_hot
rather than the plan's 1.5 dB, and leaves the digital mode about
22.7 dB of span at ss_hot and 22.8 dB at ff_hot (Schivo design review
table, section 7, RC5).

14.2 The K crossings
--------------------

`make crossings` was run again on the schematics of this release (runs
side by side with -j4). R2 is scaled by 0.818 (l = 39.96 um) at the
high-resistor corners and by 1.222 (l = 59.68 um) at the low ones.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peak gain (dB)
     - Span (dB)
     - Overlap (dB)
     - Linearity (dB)
     - IMAX (mA)
     - Wake settling (us)
   * - ff, 1.62 V, 85 C, passives low
     - 12.84
     - 25.48
     - 5.39
     - 0.50
     - 9.95
     - 0.79
   * - ss, 1.62 V, 85 C, passives low
     - 12.61
     - 25.09
     - 4.48
     - 0.51
     - 9.80
     - 0.78
   * - ff, 1.98 V, -40 C, passives high
     - 17.13
     - 27.04
     - 7.90
     - 0.54
     - 10.39
     - 1.00
   * - ss, 1.62 V, -40 C, passives low
     - 14.51
     - 30.00
     - 9.50
     - 0.76
     - 9.66
     - 0.93
   * - ss, 1.62 V, 85 C, R1 high, R2 low
     - 14.29
     - 20.24
     - 0.60
     - 0.33
     - not run
     - 0.84
   * - ss, 1.62 V, -40 C, R1 high, R2 low
     - 16.19
     - 23.59
     - 4.05
     - 0.47
     - not run
     - 0.86
   * - ff, 1.98 V, 85 C, R1 low, R2 high
     - 13.29
     - 27.14
     - 7.94
     - 0.43
     - not run
     - 0.84
   * - ff, 1.98 V, -40 C, R1 low, R2 high
     - 15.64
     - 34.55
     - 14.45
     - 0.74
     - not run
     - 1.32

Two crossings miss. With K low and hot the ranges overlap by 0.60 dB,
so every gain inside the span is reachable, but the span is 20.24 dB
against 22 dB. Before this change the same crossing read 25.06 dB with a
6.05 dB hole, so its longest stretch of reachable gain was 11.5 dB. With
K high and cold the wake settling time is 1.32 us against the 1.2 us of
wake_settle, while the wake rows of the specification hold there (0.000%
at 2 us). The extracted driver at the same crossings, in copies of the
extracted gain and wake decks with the 4 um foot switch of the first
cut, read 21.18 dB of span and 0.46 dB of overlap with K low, and 0.88 dB
of linearity and 1.48 to 1.53 us of settling with K high. Those were
scratch runs of the review of this change (Schivo design review table,
section 7), and no extracted crossing run is kept.

No range step closes the K-low crossing, because its two ranges together
cover less than the 22.5 dB that 22 dB of span and 0.5 dB of overlap
need. A second attempt took R2 14% longer than before this change,
l = 50.62 um (schematic, the same crossings). The K-low span rose only
to 20.72 dB, while the
K-high linearity rose to 0.77 dB, over the plan's 0.75 dB budget for the
RF law, and its settling time to 1.42 us. The spread of K over the two
resistor types is the cause, and the kit offers no pair that tracks and
also cancels part of the thermal voltage (plan, section 3). Both
crossings are listed here and in the datasheet, section 9.3, with these
figures.

14.3 Power-down through VCTRL
-----------------------------

In power-down the reference pulls V_OFF to VSS, and a VCTRL held at
1.2 V drained 4.35 uA through the V-I stage's 300 kohm divider at ff_hot.
Each V-I cell now opens its divider's foot with an nfet switch (W/L
1/0.5) driven by a power-down inverter of the V-I stage, the same in both
cells, so they stay matched. The switch is 1.4 to 3.5 kohm on, which
raises K by 1 to 2% in both cells alike and moves no pivot. The first cut
used W = 4 um. Its capacitance, and the wiring that now takes VOFF to
the switches in the drawn core, lowered the reference's V_OFF follower
loop from 66.5 to 57.1 degrees at ff_cold (loops bench, every block
extracted). At W = 1 um it reads 60.2 degrees there, and the schematic
bias core loses only 1.1 degrees to the switch (67.5 against 68.6
degrees, loops bench with the bias core as schematic and the switch
shorted in a copy), so the rest is the drawn wiring. The loop now has
a row of its own, stability_voff, at 55 degrees.

The pd bench sums the current into every pin that it drives. At ff_hot
the VCTRL pin now draws 12 pA, and the IP 0.538 uA in all (pd
bench, sign-off run, every block extracted).

With the foot open, VCTRL has no DC path to VSS in power-down but the
off switch. The analog mode drives VCTRL from outside, but a DAC that
leaks into VCTRL would lift it towards VDD, so the digital mode's DAC
must pull VCTRL to VSS in power-down.

14.4 Maximum output
-------------------

The stress bench scales the drive to 0 dBm out, then moves it by the
secant rule until the largest device voltage of the RF stack reads
1.97 V, 10 mV under the 1.98 V that the devices stand. At 0 dBm the
largest device voltage is 1.889 V at ff_cold and 1.847 V at ff_hot,
the cascode's drain-source voltage at both. It reaches 1.97 V
at +1.03 dBm out (-14.76 dBm in) at ff_cold and at +1.56 dBm out
(-11.88 dBm in) at ff_hot (stress bench, sign-off run, every block
extracted). The datasheet rounds the least down and states +1.0 dBm out
and -14.8 dBm in as absolute maximum ratings, and a row of the
project's own, max_output, holds the bench's search above +1.0 dBm. The
bench's seven runs take about 200 s a corner, against about 115 s for
the four that only reached 0 dBm (section 13.6).

14.5 Gain law at the radio's drive
----------------------------------

At small signal the stage's gain follows gm. At the least currents a
large input raises the mean drain current of a device biased near
threshold, so the gain rises with drive (datasheet, section 6.1). The
model bench evaluates the model at the input that gives -6 dBm at peak
gain (-21.15 dBm at tt) over the bias law's VCTRL points in both ranges.
Both ranges stay straight at drive. The table gives the model's figures
at drive beside its own small-signal figures at the same points (model
bench, sign-off run, model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (dBm)
     - Linearity, drive (dB)
     - Span, drive (dB)
     - Overlap, drive (dB)
     - Linearity, small signal (dB)
     - Span, small signal (dB)
     - Overlap, small signal (dB)
   * - tt
     - -21.15
     - 0.52
     - 26.65
     - 5.94
     - 0.53
     - 27.21
     - 6.05
   * - ss_hot
     - -19.65
     - 0.47
     - 24.28
     - 3.25
     - 0.47
     - 24.87
     - 3.31
   * - ss_cold
     - -21.58
     - 0.69
     - 28.82
     - 7.83
     - 0.71
     - 29.70
     - 8.04
   * - ff_hot
     - -19.69
     - 0.40
     - 24.45
     - 4.81
     - 0.40
     - 24.88
     - 4.88
   * - ff_cold
     - -22.06
     - 0.62
     - 30.24
     - 9.79
     - 0.63
     - 31.05
     - 9.95

The drive lifts the bottom of the low range by 0.4 to 0.8 dB, so the
span at drive is 0.4 to 0.9 dB less than at small signal, and the
linearity error is the same within 0.02 dB.

14.6 IMIN
---------

IMIN is IMAX/313 (section 11). At VCTRL 0 V the exponential still
carries 22 to 51 times that in the high range, so IMIN is 1.9 to 4.3%
of the bias current there (gain bench, sign-off run, every block
extracted) and sets no floor inside 0 to 1.2 V. Raising
IMIN to the exponential's current at the window's lower end (0.12 V)
would lift the current at VCTRL 0 V by a factor of 2.2 and take about
5 dB from each range's width, which the span and the overlap cannot
spare (section 14.1). IMIN is kept, and the datasheet states what it
does.

15 Gain DAC
===========

15.1 Law and sizes
------------------

The DAC steers current into VCTRL, where the main V-I cell's divider
(300 kohm of res_high_po and the foot switch) returns it to VOFF, so

    V(VCTRL) = V_OFF + 300 kohm (code I_U - I_OFF),
    I_U = V_P / (112 * 300 kohm),   I_OFF = 16 I_U

and one code is V_P / 112 (10.2 mV at 1.14 V). Code 112 reaches V_P,
where the clamp engages. 300 kohm times I_OFF is V_P / 7, 35 mV above
V_OFF, so at code 0 the sink leaves saturation and holds VCTRL near
VSS, and the law above holds from about VCTRL 0.1 V up. V_OFF does not
enter the slope, so the clamp code sits near 112 (1 + (V_P / 7 - V_OFF)
/ V_P), 115 at V_P = 1.14 V.

The reference forces V_P, sensed through 20 kohm into a gate, on a node
X across two divider lengths of the same res_high_po units, each with a
copy of the foot switch at the bottom of the string. 56 unit devices
carry that V_P / 600 kohm (1.9 uA), and every other unit shares their
gate G. The amplifier is a symmetrical OTA with an lvt nmos pair and a
resistor tail, whose output is G itself.

The table below lists the devices.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - unit
     - pfet_01v8 W/L 0.42/16, 34 nA, one instance each
     - strong inversion (gm/I 8.9 /V), 2.0% current sigma (block run
       of 100 instances at tt, outside CI), 16-for-15 step within
       0.5 LSB past 4 sigma
   * - segments
     - 7 of 16 units (T0 to T6), 8, 4, 2 and 1 units (B3 to B0)
     - thermometer for the upper three bits, so that only the
       16-for-15 step at a segment edge rests on matching
   * - steering
     - two pfet_01v8 0.42/0.5 a segment and an inverter on its line
     - each segment runs to VCTRL or to VSS, so no unit turns off
   * - reference
     - 56 units, 6 x 100 kohm res_high_po, 2 foot-switch copies
     - the reference string and the divider are the same units
   * - amplifier
     - lvt nmos pair 0.42/16, lvt pmos loads 2/8, nmos mirror 2/8,
       250 um res_high_po tail, 1.8 pF MIM from G to VDD
     - crossing at 0.3 to 0.8 MHz (block loop-gain runs, section 15.2)
   * - sink
     - 16 units into 8 nmos 2/20 as a diode, 8 more as the sink
     - weak inversion, within 3% of saturation from VCTRL 0.2 V
   * - power-down
     - G to VDD, the sink's gate and VCTRL to VSS, the tail cut
     - VCTRL has no other path to VSS with the divider's foot open

Headroom binds at ss_cold and VDD 1.62 V. A unit's current is within
3% of its saturated value from a drain 0.2 V below VDD (one unit at
W/L 0.42/8 with its drain swept, tt), and the segment's output switch
drops a few mV once VCTRL is above the switch's threshold, which leaves
the unit 0.4 V at VCTRL 1.19 V. Below about 0.9 V the switch's source
sits at its own threshold, so the unit's drain stays between 1.0 and
1.3 V at every code, beside the reference units' 1.14 V.

15.2 Failures met building the DAC
----------------------------------

The first sink was one weak-inversion nmos at L = 8 a unit. Its current
rose 10% from VCTRL 0.12 to 1.2 V, which cut the DAC's scale by 1.3% at
tt and 2.0% at ss_cold through the 300 kohm (block runs of the DAC into
a schematic divider with an ideal V_P, outside CI). An lvt device
stacked on the same gate held the rise to 0.5% from 0.2 V up, but its
middle node defeated Newton's method: a change of one code failed the
direct solve even from a nodeset at the neighbouring code. A single
nmos at W/L 2/20 rises about 5% per volt and costs 0.5 to 1.4% of
scale, inside the 2% row.

The sink's diode was first one sink unit fed by two units (68 nA). Its
gate and the eight sink gates, about 3 pF, then charged from 68 nA
after power-down, and VCTRL took 20 us to settle (block run, tt). The
diode is now eight sink units fed by sixteen units, so the gate charges
from the full I_OFF.

The reference amplifier first had a pair in weak inversion (W/L 4/2)
and outputs at twice its current. The loop gains gm_A R_REF =
(gm/I) V_P, about 10, after the amplifier, so the crossing sat at
17 MHz with the phase at -270 degrees (block loop-gain run with an
inductor break at X, tt), and VCTRL swung by 0.3 V in the first ramp on
the whole driver. At W/L 0.42/8 with outputs at the pair's current the
loop kept 57 degrees but 9.0 dB of gain margin at ff_cold (loops bench
of the digital mode). At 0.42/16 that rose to 13 dB, but the pair then
ran far into strong inversion and referred its loads' mismatch to its
input at I / gm: the offset reached 24 mV (one sigma, twelve samples of
the DAC alone), and the full-scale error's three-sigma spread over the
dac bench's 30 samples was 5.5%. Loads and mirrors at L = 8 bring the
offset to 6 mV, and 1.8 pF from G to VDD gives back the gain margin
that their slower poles took.

The full-scale error still misses its mismatch row. Over the 30 samples
of the sign-off run its mean is -0.94% and its sigma 0.78%, so mean
less three sigma is -3.29% against -2%. The amplifier's offset is most
of it: 6 mV is 0.5% of V_P, against about 0.3% from the 56 reference
units against the rest and 0.2% from the reference string against the
divider. Three designs were tried for it, and each is recorded below
(loop gain from an inductor break at X with an ideal V_P, offset from
sixteen samples of the DAC alone, both at the block level outside CI).

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Offset, one sigma
     - Gain margin at ff_cold
   * - pair 0.42/16, loads 2/2 (first cut)
     - 24 mV
     - 13.2 dB
   * - pair 0.42/16, loads 2/8, 1.8 pF on G (built)
     - 5.7 mV
     - 12.6 dB (11.7 dB, loops bench)
   * - pair 0.84/20, loads 4/8, 3.2 pF on G
     - 4.4 mV
     - 9.9 dB
   * - pair 0.84/20, loads 2/8, 3.2 pF on G
     - 4.7 mV
     - 10.6 dB
   * - pair 0.42/8 at half the tail current, loads 2/8, 1.8 pF
     - 3.9 mV
     - 10.5 dB

The loops bench reads the DAC's gain margin about 0.9 dB below the
block, so none of the three would keep 10 dB on the whole driver. A
smaller offset with the same margin needs more capacitance on G or
less current in the amplifier, and either slows the wake-up further
(section 15.5). The row stands in signoff/pending.

15.3 The dac bench
------------------

Every operating point of the whole driver needs a nodeset (section
13.1), and the DAC made that worse. From a nodeset at code 64, Newton's
method failed at most codes, even at the next one, and a .dc sweep of
the code failed at every point, so the first bench took 12 minutes a
corner in gmin stepping. Two loops were the cause: the DAC's reference
loop and the reference's V_OFF follower. Neither moves with the code in
a way that matters, so the bench solves the code in three decks:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Analysis
   * - dac.sp, its seed
     - the driver, VCTRL at 0.6 V
     - V_P and V_OFF
   * - dac_codes.sp
     - the DAC and the bias core's DC paths from VCTRL and VP, with
       V_P and V_OFF held at those values
     - G solved at code 64 and then held; every code at DC; the DAC's
       current and VCTRL in power-down
   * - dac.sp
     - the driver, VCTRL held at each code's settled value
     - bisection for the clamp code; .ac on every eighth code and
       codes 0 and 127 in both ranges
   * - dac_settle.sp
     - schivo_tx
     - one ramp from code 72 to 85 at one code a 16 MHz cycle (corners
       only)

The bias core's DC paths are traced from the simulated netlist
(schivo.netlist.dc_part), so the extracted divider is the one loaded.
Across every code the V_OFF follower moves VOFF by 0.23 mV and V_P by
0.06 mV (tt, with the reference in place), 0.02 LSB, which holding them
leaves out. Holding VCTRL in the driver's deck moves nothing, because
the driver sees VCTRL only.

15.4 Figures at the corners and in mismatch
-------------------------------------------

The table gives the DAC's figures at each corner (signoff/schivo_tx.toml
run on this release's code, the DAC as its schematic and every other
block extracted). The full-scale error is the least-squares slope of
VCTRL against code over VCTRL 0.12 to 1.08 V against V_P / 112.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - clamp code
     - 118
     - 119
     - 118
     - 120
     - 117
   * - full-scale error (%)
     - -0.75
     - -0.62
     - -1.38
     - -0.40
     - -0.98
   * - DNL (LSB)
     - 0.096
     - 0.126
     - 0.074
     - 0.129
     - 0.068
   * - INL (LSB)
     - 0.29
     - 0.36
     - 0.20
     - 0.42
     - 0.21
   * - largest gain step (dB)
     - 0.184
     - 0.163
     - 0.220
     - 0.160
     - 0.236
   * - digital span (dB)
     - 26.57
     - 24.25
     - 29.02
     - 24.27
     - 30.31
   * - VCTRL at code 0 (mV)
     - 34.7
     - 37.0
     - 30.7
     - 38.4
     - 31.6
   * - VCTRL at code 127 (V)
     - 1.249
     - 1.238
     - 1.237
     - 1.255
     - 1.251
   * - settling to half an LSB (us)
     - 0.048
     - 0.063
     - 0.055
     - 0.041
     - 0.036
   * - DAC current, code 127 (uA)
     - 9.0
     - 7.5
     - 8.2
     - 10.1
     - 10.9
   * - DAC current in power-down (nA)
     - 0.3
     - 0.3
     - 0.2
     - 0.7
     - 0.3
   * - RF bias at code 127 (mA, clamp bench)
     - 10.04
     - 9.73
     - 9.57
     - 10.60
     - 10.54

The analog mode's span at the same corners is 27.17, 24.85, 29.66, 24.85
and 31.02 dB (gain bench of the previous release's sign-off run, every
block extracted), so the digital mode gives up 0.6 dB at tt and ss_hot
and 0.7 dB at ff_cold, from VCTRL's 31 to 38 mV at code 0. Every gain
step is positive below the clamp code in both ranges, at every corner
and in every sample.

Over the 30 mismatch samples at tt the clamp code lies in 115 to 121,
the DNL is at most 0.257 LSB and the INL at most 0.447 LSB, the largest
gain step is 0.224 dB and V_P lies in 1.120 to 1.167 V. The full-scale
error's mean is -0.94% with a sigma of 0.78% (section 15.2).

The loops bench opens every loop with the DAC driving VCTRL. The table
gives each loop's least phase and gain margin over the five corners and
codes 0 and 127 (same run).

.. list-table::
   :header-rows: 1

   * - Loop
     - Codes
     - Least phase margin
     - Least gain margin
   * - DAC reference
     - 0, 127
     - 62.7 deg (ff_cold)
     - 11.7 dB (ff_cold)
   * - V_OFF follower, DAC attached
     - 0, 127
     - 60.2 deg (ff_cold)
     - 29.9 dB (ff_cold)
   * - V-I main and replica
     - 127
     - 68.2 deg (ff_hot)
     - 16.1 dB (ss_cold)
   * - clamp
     - 127
     - 64.6 deg (ff_cold)
     - 17.1 dB (ff_hot)

The V_OFF follower keeps the 60.2 degrees that it has with VOFF open in
the analog mode (ff_cold), because the DAC loads VCTRL and not VOFF.

15.5 Numbers of the plan that changed
-------------------------------------

The plan (architecture, section 8.3) scaled I_OFF as (1 + d) V_OFF /
300 kohm from a V/R cell on V_OFF, with d about 0.1. Here I_OFF is a
copy of the reference cell's current, 16 units, so 300 kohm times I_OFF
is V_P / 7 and d is about 0.27 at V_OFF = 0.128 V. One V/R cell and one
loop fewer, and VOFF is then used by nothing in schivo_tx. The larger d
moves the clamp code from the plan's 113 to 117 to 121 (section 15.4),
inside 104 to 124. The DAC draws 7.5 to 10.9 uA at code 127 (section
15.4; plan: at most 20 uA), and
its full-scale spread comes from the reference amplifier's offset more
than from the unit mirror.

The DAC's unit gate G carries about 9 pF (the units' gates, estimated
from their area, and 1.8 pF of MIM), and the amplifier drives it with
1.0 to 1.5 uA (block runs at tt, ss_cold and ff_cold, outside CI).
After PD release
VCTRL comes within half an LSB of its final value only 7.6 us later (block run of
ip/dac.spice with an ideal V_P at tt, outside CI), against the plan's
WAKE state of 32 cycles (2 us at 16 MHz). This stands in signoff/pending
(dac_wake) for the digital mode on the whole driver.

15.6 Time of the digital mode's benches
---------------------------------------

Each bench was timed in the run of section 15.4, eight runs side by
side on eight cores, as the time from each run's netlists to its last
figure; each run is one ngspice thread, so that is its CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each
     - Sum
   * - dac, corners
     - 5
     - 85 to 107 s
     - 463 s
   * - dac, mismatch samples (no ramp)
     - 30
     - 49 s on average
     - 1,483 s
   * - loops
     - 5
     - 38 to 42 s
     - 199 s
   * - clamp
     - 5
     - 8 to 12 s
     - 55 s

The configuration took 4 min 54 s of wall time and 2,210 s of CPU with
signoff's own preparation of the netlists, against the plan's 8 minutes
and 1,500 s. The dac bench alone is 1,946 s, past its share: each of
its 35 runs solves 128 codes, a bisection of 6 points for the clamp code
and 34 .ac points on the driver. Half of a sample's time is those .ac
points, at about 0.7 s each. The budget stands in signoff/pending
(schivo_tx_cpu).
