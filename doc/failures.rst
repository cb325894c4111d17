Design failures
===============

Each entry is a failure met while building the filter, with its cause and the
fix that went into the design or the benches. Every figure here is from a
schematic ngspice run of the bench named in the entry (the ota, bias, midrail,
ac, cmfb, tones, power or startup deck), made at the time of the failure with
the circuit as it then was. The first entries come from the first cut, the
later ones from closing the corners.

Bulk nodes carried by the source junction
-----------------------------------------

With the degeneration devices fed from a shared tail node, that node sat 60 mV
to 90 mV above the bulk and its p+ junction in the input well held the bulk
76 mV above vcm at tt. The divider's DC gain fell to a fifth of its 10 Hz gain.
The pair was rebuilt with a tail on each side and the triode degeneration
devices between the two sources, so no node in the well sits above the sources.

Output conductance of short self-cascodes
-----------------------------------------

The first mirrors had 0.25 um tops and gave 13 nS of output conductance at
20 nA, so the CMFB loop gain at low frequency was about 1 and the filter gain
was -6.5 dB. Every mirror is now a 5 nA self-cascode unit with a 4 um long
bottom and a top at ten times its W/L, which gives about 0.13 nS per unit.

Excess phase from large mirror tops
-----------------------------------

Tops of 400/4 um put about 30 pF on each diode node and 6 degrees of excess
phase into the OTA at 150 Hz, which lifted the passband peak to +4 dB. The tops
are now 200/2 um (2 degrees), where the excess phase and the output
conductance roughly cancel in the integrator.

Input drains without headroom
-----------------------------

With the gate at vss, a wide input pair pulled its sources below the nMOS
diode voltage plus 3 UT and went into triode, and at ff_hot the sources fell
107 mV below the wells. The gate is now driven by a replica loop that holds a
replica source about 2.5 UT above the nMOS diode voltage.

Narrow-width mismatch in the CMFB tails
---------------------------------------

A 2 um pMOS tail mirrored from 4 um references gave 6.2 nA in place of 5 nA,
and the output common mode settled 100 mV below vcm. Every ib-driven device is
now the same 4/4 um bottom with a 40/4 um top.

Operating point at gmin of 1e-18
--------------------------------

With gmin at 1e-18 the default abstol of 1 pA left the femtoampere bulk nodes
undetermined, and the operating point fell back to ngspice's transient ramp. The
configuration now sets abstol to 1e-16 and itl1 to 2000, and the ota bench takes
the divider's DC gain from an AC run at 1 nHz around one operating point
instead of from two operating points.

Two tones on one source
-----------------------

Two sin() specifications on one voltage source are not summed by ngspice, and
the tones bench read 55 dB of gain. Each tone is now its own source in series.

Parameters in control blocks
----------------------------

{vdd} is not expanded inside .control, so the power and startup benches failed
to compute. They now measure v(vdd) instead.

Transient fallback too short
----------------------------

Where Newton iteration failed, ngspice's transient fallback ran for its default
10 us, which leaves nanoampere mirror nodes with tens of picofarads uncharged.
At ss_cold the ota bench then showed the input drains at 36 mV and no
transconductance. The configuration now runs the fallback for 20 ms
(optran 1 1 1 10u 20m 0), after which the same bench settles normally.

AC analysis after the transient fallback
----------------------------------------

At 0 C and 0.55 V Newton iteration fails even with gmin at 1e-16, and the
operating point comes from the transient fallback. An AC run that follows such
a point shunts the bulk nodes: at tt the same ota bench gives a divider gain of
0.247 after a Newton operating point and 0.016 after a forced transient one.
Every AC and noise figure at ss_cold, and the trim points at 0 C and 0.55 V,
are therefore not valid. This is open and listed on signoff/pending. The fix
is an operating point that Newton iteration finds at the cold corner.

pMOS diodes below 2 UT at ff_hot
--------------------------------

At ff_hot the pfet_01v8_lvt self-cascode diodes need only 53 mV at 5 nA, about
1.5 UT, so they are not saturated while their output copies are. The output
sources then deliver 40 % more than the nMOS sinks take, the CMFB runs out of
range and the outputs settle at 0.54 V. This is open and listed. The fix is a
pMOS unit with a lower W/L that still leaves the nMOS copies their headroom at
ss_cold.

Command benches without the configuration's init lines
------------------------------------------------------

Sign-off writes the [spice] init lines (one thread, the transient-fallback
setting) into a .spiceinit beside each plain deck, but not beside the decks that
a command bench writes itself. The trim command therefore ran ngspice with its
defaults, with the transient fallback on. yamfilt.trim now writes the same
lines, read from signoff/yamfilt.toml, beside every deck that it or
yamfilt.bench runs.

Operating points that Newton iteration cannot find
--------------------------------------------------

The fallback fix above (a 20 ms transient) let the ss_cold runs finish, but its
AC and noise figures were not valid. The configuration now turns the fallback
off (optran with a zero step), so a point that Newton iteration with gmin and
source stepping cannot find fails the run. With the first-cut OTA this fails
the trim command at every 0 C point, also at tt.

Rows judged at mid code
-----------------------

Every filter row was judged at mid code, while the part runs at the code that
its trim pass selects, and the thd bench put 500 mVpp at the input (about
465 mVpp at the output at tt). The filter benches are now command benches
(python3 -m yamfilt.bench) that find the code first and then run the deck at
the corner's supply and temperature at that code, and the thd deck sets its
input amplitude from the 10 Hz gain for 500 mVpp at the output. At tt on the
first-cut schematic the code is 17 and the THD at 500 mVpp out is 0.57 %.

Pseudo-resistors weaker than expected at ss_cold
------------------------------------------------

A cut-off pfet_01v8 of 0.42/0.3 um gives about 4e-15 S at ss, 0 C, not the
2e-13 S assumed, so the first cut's junction share at ss_cold would have been
about 16. A 0.84 um device falls in another model bin and leaks six times less
again. Each pseudo-resistor device is now 88 fingers of 0.42 um.

One anti-parallel pair across a unit distorts
---------------------------------------------

With a single anti-parallel pair across each divider unit the ac bench was fine
but THD was 2.0 % at tt, because the pair's current grows exponentially with
the signal across it. Each pseudo-resistor is now four pairs in series, which
keeps each pair within about 1.1 UT at 70 C, and every well of the chain sits
on one of its two ports.

Mirror tops of mixed lengths
----------------------------

Diode tops at L = 2 um against copy tops of other lengths gave 5 % to 15 % ratio
errors and the filter outputs railed at 62 mV. Each mirror family now shares
one bottom length, and each copy's bottom is sized to match its diode at 27 C.

Common-mode loop gain too low at the extremes
---------------------------------------------

With 5 nA CMFB sinks the output common mode was 21 mV to 28 mV off vcm at
21 ms at ss_cold and ff_hot. Half of the cmo current is now sunk by a fixed
copy of the replica's drain diode, which doubles the loop gain.

B-source reference with temper
------------------------------

The bench reference written as a B-source on temper made Newton iteration fail
at ss_cold, intermittently on the ota bench and every time in the whole filter
(a singular matrix at ota2's gate node). A plain current source with the same
value computed from the deck's ref_temp parameter converges there. The filter
decks now take ref_temp from the corner through yamfilt.bench and yamfilt.trim,
and the ota bench scales its source from the temperature in its control block.

Repeated kit devices made the bulk node noisy
---------------------------------------------

Input and pseudo-resistor fingers given as m copies of a kit device put about
5.6e-15 A of numerical noise on the bulk node, against a bulk conductance near
1e-12 S, and Newton iteration failed in about one run in twelve at ss_cold.
Each is now one instance with nf fingers. A 1350 um top has no model bin past
1010 um without ngbehavior=hsa, so it is two instances.

Command benches without hsa binning
-----------------------------------

The .spiceinit that yamfilt.trim wrote first carried only the thread count and
the init lines, without ngbehavior=hsa. Multi-finger devices then fell into other
model bins: at ss_cold the OTA's gate node dropped to 61 mV and at ff_hot gm1
moved by 10 %. The file now carries every setting that sign-off writes beside a
plain deck.

Bias currents that followed their drain voltages
------------------------------------------------

Plain diode-referenced mirrors leave each output drain at another voltage than
its diode, and in weak inversion that moved ib1 by 6.5 % from 27 C to 70 C. In
the bias cell every device that sets a current now has its drain held at the
level of the device it copies: the DAC sums into a copy of the OTA's ib load,
and two comparators without tails hold the reference drain and the output
mirror's drain at that node. A cascode or follower on the output could not
regulate at ff_hot, where the pin sits far above the gate. Weak diode anchors
and a thick-oxide kick device give Newton iteration a single operating point.

Mid-rail pulled by the wells on vcm
-----------------------------------

With 6/20 um diodes the mid-rail moved 64 mV under the estimated junction
current of the OTAs' wells at ss, 0.55 V, 70 C. The diodes are now 20/20 um.

Ladder synthesis on the edge with the new OTA
---------------------------------------------

The loaded synthesis relies on the OTAs' output conductance for part of its
terminations. With the new OTA (gout 0.17 nS against 1 nS) it gives a drawn c1
of -0.56 pF at the measured g1 of 28.3 nS. At g1 = 30 nS it gives 1.1 pF, so the
bias cell delivers 1.06 times the DAC current to ota1 and the ratios of ota2
and ota3 follow the new synthesis (1.03 and 0.538).

Passband peaking from the OTAs' excess phase
--------------------------------------------

With the new OTA the trimmed ac bench peaks near 120 Hz. Three attempts are
recorded, all on the schematic at the trimmed code:

1. Ladder synthesised for the new OTA at g1 = 28.8 nS with the first-cut
   bias ratios: +1.19 dB at tt, +1.48 dB at ss_cold.
2. g1 = 30 nS with the bias ratios 1.06, 1.09 and 0.57: +1.28 dB at tt,
   +1.58 dB at ss_cold, -0.90 dB at ff_hot (passband_high is 0.5 dB).
3. The synthesis extended with each OTA's excess phase as a delay (42 us,
   41 us and 78 us, from 2.4 degrees and 4.3 degrees at 150 Hz): no solution,
   the drawn c1 falls to -38 pF at a quarter of those delays.

The cause is the phase of the OTA's mirrors: the large self-cascode tops that
give 44 dB of DC gain put 2.4 degrees of lag on gm at 150 Hz at ota1's current
and more at ota3's. This row stays open. The next step is an OTA with smaller
mirror tops and a wiring whose synthesis tolerates the delay.

With the extracted OTA in the filter benches the peak grows. The ac bench at
the trimmed code gives +1.38 dB at tt, +1.67 dB at ss_cold and -0.33 dB at
ff_hot, against +1.22 dB, +1.51 dB and -0.95 dB on the schematic. On the ota
bench the extracted OTA lags by 2.52 degrees at 150 Hz at tt, 2.61 degrees at
ss_cold and 3.63 degrees at ff_hot, against 2.43, 2.51 and 2.52 degrees on the
schematic, so its wiring adds excess phase. Its gm1 is 4 % lower at tt, and
with the wiring capacitance the trim code rises by four at every corner (20 at
tt, 22 at ss_cold, 18 at ff_hot).

Pseudo-resistor fingers without diffusion
-----------------------------------------

With 20 mV across one pseudo-resistor device at tt (drain 20 mV below its
source, gate and well), the schematic's instance of 88 fingers (w=36.96 nf=88
with its areas and perimeters) carries 0.32 pA, while 88 instances of
0.42/0.3 um written without as, ad, ps and pd carry 0.70 pA. The channel
current is 0.317 pA in both forms. The difference is the drain junction, because
BSIM4 gives a junction with neither area nor perimeter a saturation current of
1e-14 A whatever the device's size. Each bare finger therefore adds 4.3 fA, and
at ss_cold the bare form leaks 0.41 pA against 0.0074 pA. The form written as
w=0.42 m=88 had no diffusion either. Magic gives every finger its share of the
shared diffusion (0.0588 um2 and 0.7 um a side), and 88 such fingers carry
0.323 pA at tt, as the schematic's instance does. These figures are from a
deck of one device on the kit header that sign-off writes, at each corner.

The schematic's form stays. With the diffusion given, the m form (w=0.42 m=88)
lost its Newton operating point on the ota bench at tt and ss_cold (schematic).
One difference remains at the extreme corners. The kit scales its corner
threshold shift by a factor of the instance's w, which is the total width in
the nf form and one finger's width in Magic's netlist. The 88-finger instance
sits 12 mV lower in threshold at ss_cold and leaks 0.0074 pA against 0.0051 pA
for 88 separate fingers, and at ff_hot it leaks 29.8 pA against 39.4 pA. The
merged extracted netlist below uses the nf form, so it follows the schematic
in this.

Operating point of the extracted OTA
------------------------------------

Magic's netlist of the OTA keeps every finger as a device (7062 devices, 5632 of
them pseudo-resistor fingers). On it each operating point of the ota bench took
about 1.5 minutes of gmin stepping, and the bench found none within its
5-minute limit at any corner. The project now merges parallel fingers (same
model, nets, width and length) into one instance with their summed width,
finger count, areas and perimeters and keeps every extracted capacitor
(layout/reduce.py, run by make layout). The 7029 MOS fingers become 129
instances, and the netlist matches the schematic in netgen. The whole ota bench
then takes 18 s to 20 s a corner with Newton operating points (dynamic gmin
stepping at tt and ss_cold, as on the schematic). The extracted figures of the
ota bench of signoff/ota.toml are:

========  ============  ==============
Corner    gm1 (nS)      schematic (nS)
========  ============  ==============
tt        27.13         28.27
ss_cold   28.25         29.25
ff_hot    27.89         27.91
========  ============  ==============

Copy tops at 4 UT on the extracted OTA at ss_cold
-------------------------------------------------

On the extracted OTA the ota bench of signoff/yamfilt.toml misses
saturation_margin at ss_cold with ib scale 1.25 by 0.018 mV (-0.018 mV). The
worst devices are the copy tops xq1t and xq2t, whose drains sit on the pMOS
diodes p1 and p2 (p1 at 110 mV, wq1 at 15 mV). The schematic met the row there
by only 0.49 mV, at the same devices. The shift between the two netlists has
not been traced to one cause. This row is open. A fix needs more drain headroom
for the copy tops at ss_cold while the pMOS diodes keep their own 4 UT at
ff_hot.

CMFB bench without an operating point at ss_cold on the extracted OTA
---------------------------------------------------------------------

With the extracted OTA the cmfb bench at ss_cold (trimmed code 22) finds no
operating point: dynamic gmin stepping, true gmin stepping and source stepping
all fail, so the three CMFB phase margins are not measured there. The ac,
noise, power and startup benches converge at the same corner and code, and the
cmfb bench converges at tt (116.5, 79.9 and 119.2 degrees). On the ota bench the
extracted OTA's first Newton iteration reports a singular matrix at the sink
node wsn at tt and ss_cold before dynamic gmin stepping completes, which the
schematic does not. The cause is not found yet. This row is open.
