Design failures
===============

Each entry is a failure met while building the filter, with its cause and the
fix that went into the design or the benches. Every figure here is from an
ngspice run of the bench named in the entry (the ota, bias, midrail, ac, thd,
cmfb, tones, power, startup or trim deck), made at the time of the failure with
the circuit as it then was, on the schematic unless the entry says that it ran
on the extracted OTA. The first entries come from the first cut, the later ones
from closing the corners and from the drawn OTA.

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

Trimmed cutoff drift from the pair's gate-to-well voltage
---------------------------------------------------------

The trim bench moves the trimmed cutoff by +10 % from 0 C to 70 C and by -5 %
from 0.55 V to 0.65 V. The ota bench at tt with its PTAT source gives the same
spread in gm1: 26.6, 28.3 and 30.2 nS at 0 C, 27 C and 70 C, and 29.0, 28.3
and 27.5 nS at 0.55 V, 0.6 V and 0.65 V. Over these points the replica loop
moves the gate-to-well voltage (vb less vcm) from -184 mV to -40 mV over
temperature and from -93 mV to -157 mV over supply, and gm1 follows it at about
0.08 % a millivolt. In weak inversion the bulk coefficient (n - 1)/n is set by
the surface potential, which the gate-to-well voltage sets, so gm/I is flat only
when that voltage is. Three attempts, each on a scratch copy of the ota bench
at ib scale 1 with the loop's output (xna) replaced by an ideal source:

1. Source-to-well bias held at 29 mV (its 27 C value): gm1 25.8, 28.3 and
   30.0 nS at 0 C, 27 C and 70 C, flat over supply (28.2 and 28.1 nS), and the
   pair's drain-source voltage falls to 85 mV at 0 C and 90 mV at 0.55 V
   (saturation margin -9.7 mV and -13.6 mV). The temperature drift is worse at
   0 C, so the earlier reading that the loop should hold the source-to-well
   bias was wrong.
2. Gate-to-well voltage held at -125 mV: gm1 27.7, 28.3 and 28.0 nS over
   temperature and 28.3 and 28.1 nS over supply, within 2.2 %. The pair's
   source then falls 2.2 mV/K while its nMOS diode loads fall about 1.0 mV/K,
   so its drain-source voltage drops to 69 mV at 70 C and 92 mV at 0.55 V
   (margin -49 mV and -12 mV). The same fixed voltage at ss_cold needs 119 mV
   of forward source-to-well bias (junction share 0.49, divider ratio 0.65),
   and at ff_hot leaves the pair 65 mV (margin -54 mV).
3. As 2, with the pair's nMOS diode units and their copies' bottoms 2.5 times
   wider to lower the drains: the drain-source voltage at 70 C rises to 98 mV
   (margin -20.5 mV) and gm1 spreads 3.7 % over temperature, since the copies'
   tops were left as they were. This was run at tt only.

The rows cutoff_trimmed_low, cutoff_trimmed_high and their mismatch rows stay
open. With diode loads at the pair's drains and 0.55 V of supply, the pair
cannot hold both its gate-to-well voltage and 4 UT of drain headroom at 70 C,
and the gate-to-well voltage that keeps gm/I flat differs between process
corners by more than the junction rows allow. The next step is a pair load
that holds its drains at a level set from the pair's sources (so the sources
may follow a fixed gate-to-well voltage), with the gate-to-well voltage taken
from a process-tracking reference whose temperature coefficient is cancelled,
or a constant-gm tuning loop on a replica.

Distortion at ff_hot and 0.55 V
-------------------------------

The thd bench at ff_hot and 0.55 V (row thd_hot_low_supply) read 1.49 % at
500 mVpp differential out (run build/hB/thd, code 14, schematic), against 1 %.
The same deck with the inner nodes saved shows the distortion before the OTAs'
pairs: the third harmonic at each pair's drains is the one at its bulk nodes
times the pair's gain, within 2 %. Most of the bulk nodes' third harmonic comes
back from the ladder nodes (v1, vl and the output). The divider itself adds
some in ota1 and ota2 (0.76 mV and 0.41 mV against bulk fundamentals of
15.6 mV and 11.1 mV).

Each suspect was replaced by a linear element in a scratch copy of the cells,
at the same code and supply (runs under build/hB/scratch):

.. list-table::
   :header-rows: 1

   * - change in the scratch copy
     - THD
   * - none
     - 1.49 %
   * - every pseudo-resistor replaced by 44.6 GOhm, its conductance at zero bias
     - 0.90 %
   * - output devices of every OTA moved 30 mV further from their rails
     - 0.86 %
   * - the same, 60 mV
     - 0.65 %
   * - the same, 200 mV
     - 0.54 %
   * - pMOS output devices only, 200 mV
     - 0.66 %
   * - nMOS output devices only, 200 mV
     - 1.23 %
   * - output devices 200 mV further and linear pseudo-resistors
     - 0.03 %
   * - CMFB reference 12 mV lower (output common mode 0.277 V instead of 0.288 V)
     - 1.32 %

The rails were moved through ideal level shifts on the gates, so every device
kept its currents. Two causes follow. The first is the output stage near the
rails. vl swings 153 mV a side and the output 122 mV a side, around 0.283 V
and 0.288 V, so vl reaches 0.436 V, 114 mV below vdd. A weak-inversion source
loses current as exp(-VSD/UT) there. The old pMOS output source has 0.13 nS at
mid-rail, 2.9 nS at 0.40 V and 10.8 nS at 0.44 V at ff 70 C. The output stage
stands at about 24 nA a side, about 35 times the peak signal current of
ota2, so the current lost near the rail is a large error. The pMOS side
dominates because it loses current sooner than the nMOS side and the common
mode sits 8 mV to 13 mV above vcm. The second cause is the pseudo-resistors.
At ff 70 C one has 22 pS at zero bias, a seventh of a unit capacitor's
admittance at 10 Hz, and 12 % more than that at 100 mV across. The light
units carry up to 150 mV.

Two changes were recorded, each judged at ff_hot and 0.55 V on the schematic:

1. Each pseudo-resistor is eight anti-parallel pairs in series of 176
   fingers, so its small-signal conductance is unchanged and each pair sees
   half the voltage: 1.13 % (run build/hB/thd_a1).
2. In addition, every pMOS output source is a self-cascode with its top at six
   times the bottom and L = 8 um (317.4/8 over 52.9/8 for the signal sources,
   105.6/8 over 17.6/8 for the fixed ones). Each copies the old device within
   0.3 % at tt 27 C and ff 70 C, and at 0.42 V it has 4.4 nS against 5.7 nS:
   0.95 % (run build/hB/thd_a2). The row is met.

With the second change the thd bench gives 0.09 % at tt (0.26 % at 0.55 V),
0.17 % at ss_cold and 0.33 % at ff_hot's own 0.65 V (runs build/hB/thd_a2_tt,
thd_a2_ss and thd_a2_ff). The ac bench gives
a passband low of -1.35 dB at ff_hot, where it was -1.20 dB, and -0.19 dB,
+1.11 dB and 35.5 dB of stopband at tt (runs build/hB/ac_a2_ff and ac_a2_tt).
The lower passband edge falls because the new sources raise the differential
output conductance at ib scale 1 from 0.145 nS to 0.180 nS at ff_hot. The ota
bench still meets every project row. Its lowest DC gain is 43.5 dB at ff_hot
and 42.3 dB at ss_cold, against 45.4 dB and 43.6 dB before, and the junction
share at ss_cold falls from 0.277 to 0.245 (runs build/hB/ota_a2_ff and
ota_a2_ss).

The margin is small. Centring the output common mode gives the most of what is
left: with the CMFB reference 12 mV lower, the scratch copy of the second
change reads 0.79 %. The drawn OTA still has the four-pair pseudo-resistors
and the old output sources, so its layout must follow these sizes.

Output common mode over mismatch
--------------------------------

Row startup_cm_mismatch holds the output common mode within 20 mV of vcm over
10 mismatch samples at tt. With sense pairs of 11.55/0.15 um on one 5 nA tail
each, the startup bench (``signoff sim signoff/yamfilt.toml startup --corner tt
--samples 10``, schematic) read -17.2 mV to +24.4 mV with a sigma of 13.9 mV,
and samples 9 and 10 (+24.3 mV and +24.4 mV) were outside. The nominal figures
were -2.0 mV at tt, -13 mV at ss_cold and +14.5 mV at ff_hot.

The operating point of sample 10 at 21 ms shows every OTA off by about 20 mV,
with the sense currents split unevenly although cmo sits at its nominal level
(0.196 V for ota3 at the nominal tt point, where the four sense currents are
1.44, 1.42, 1.44 and 1.42 nA).

.. list-table:: Sample 10 at tt before the fix
   :header-rows: 1

   * - OTA
     - output common mode less vcm
     - cmo and cmi
     - xda, xdb, xdc, xdd
   * - ota1
     - +28.2 mV
     - 0.216 V
     - 2.53, 2.90, 2.67, 2.59 nA
   * - ota2
     - -19.2 mV
     - 0.218 V
     - 2.95, 2.58, 2.78, 2.84 nA
   * - ota3 (filter output)
     - +24.4 mV
     - 0.198 V
     - 1.51, 1.36, 1.40, 1.55 nA

The share of each device group was found by rerunning the sample's deck with
that group's devices on a copy of the kit model whose mismatch term is
multiplied by zero. The random draws of every other device are unchanged by
this, which was checked on their delvto values. The groups were removed in all
three OTAs at once.

.. list-table:: Output common-mode error with one group's mismatch removed (mV)
   :header-rows: 1

   * - sample
     - none removed
     - sense pairs
     - tails
     - cx diode
     - cmo split
     - sinks
     - rest of the OTA
   * - 10
     - +24.4
     - +1.4
     - +25.4
     - +24.3
     - +25.5
     - +25.4
     - +18.2
   * - 9
     - +24.3
     - +4.9
     - +23.3
     - +24.2
     - +21.8
     - +25.3
     - +20.0
   * - 6
     - -17.2
     - -12.5
     - -20.0
     - -17.2
     - -14.3
     - -15.9
     - -7.9

The sense pairs are the cause. Their threshold sigma is 4.5 mV for one device
(5.86 mV um over the root of 1.73 um2), and a bulk-driven pair refers it to its
well through gmbs/gm, which is 0.29 at the operating point, so the output
common mode of one OTA has a sigma near 15 mV. In sample 10 the threshold
shifts of ota3's xda, xdb, xdc and xdd are +2.7, -3.6, -0.6 and -8.9 mV. The
two pair differences average 7.3 mV, which is 25 mV at the wells, and removing
ota3's sense mismatch alone brings the sample to +4.0 mV. The second
contributor is the rest of the OTA, mostly the output mirrors, whose current
error the CMFB loop must cancel. With the sense mismatch removed the 10 samples
still span -12.5 mV to +15.8 mV, so the loop gain matters too. The tails, the
cx diode, the cmo split and the sinks move a sample by 3 mV at most.

Longer sense devices at the same W/L do not work. pfet_01v8 at 0.3 um has a
much higher threshold than at 0.15 um, and in a scratch copy of the deck the
tail node rose from 0.331 V to 0.545 V at tt, which leaves the tail out of
saturation. The area was therefore added in width, with the tail current
raised to keep the pair at the input pair's current density. Two attempts were
made on the schematic.

1. Sense pairs of 46.2/0.15 um (84 fingers) on four bias units each, a cx diode
   of four units, and at cmo a half-unit diode beside 3.5 fixed units, so that
   the whole change of the sense current reaches the diode and the sinks. The
   loop gain rose fourfold. At tt the 10 samples spanned -10.3 mV to +12.3 mV
   (sigma 7.5 mV), and the nominal error was -6.1 mV at ss_cold and +4.5 mV at
   ff_hot. The cmfb bench at tt gave 90.5, 59.7 and 117.8 degrees against
   116.9, 80.0 and 119.7 before, and at ss_cold it found no Newton operating
   point. Copies of the same circuit with the junction areas rounded otherwise
   converged there, so the point is on the edge of what Newton iteration
   reaches. This attempt was dropped for the lost phase margin.
2. The same pairs, tails and cx diode, with a one-unit diode at cmo beside
   three fixed units. The sinks copy the diode one to one, so the loop gain is
   twice that of the first cut and the pole at cmo moves up by the same factor.
   This is the design now.

.. list-table:: Second attempt, schematic
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - startup, 10 samples at tt
     - -12.4 mV to +12.6 mV, sigma 7.9 mV
     -
     -
   * - startup, nominal
     - -2.3 mV
     - -9.1 mV
     - +8.0 mV
   * - cmfb, ota1 to ota3
     - 113.9, 76.8, 119.6 degrees
     - 114.1, 76.6, 120.1 degrees
     - 116.7, 78.1, 120.4 degrees
   * - power
     - 0.301 uW
     -
     -

The ota bench rows hold at ss_cold and ff_hot. Its saturation margin at
ss_cold is 0.49 mV, as before, and is set by devices outside the CMFB. In the
worst sample (9, +12.6 mV) the sense pairs still give +11.9 mV and the rest of
the OTA +1.5 mV. The CMFB takes 30 nA more per OTA at unit bias, 50 nW in all
at tt. The larger sense wells add about 21 fF to each output (cout at tt from
0.99 pF to 1.01 pF on the ota bench), and the well estimates in yamfilt.sp and
the junction load of the midrail bench follow the drawn wells. The ac bench at
tt then reads +1.24 dB for passband_high (+1.22 dB before) and +1.97 dB at
sample 7 for passband_high_mismatch (+2.08 dB before), with sample 10 moving
from 0.495 dB to 0.505 dB.

The drawn OTA follows the new sizes. The wider CMFB rows were split, the cx
diode and the fixed cmo units into a row of their own and the sense tails into
another, so the cell stays 316 um wide and grows from 415 um to 461 um tall
(0.145 mm2). DRC and LVS of signoff/ota.toml pass on it. The sense wells grow
from 12 um2 to 40 um2 and each reference well on vcm from 43 um2 to 99 um2, and
the midrail bench now carries 3 x 714 junction fingers on vcm in place of
3 x 588. At ss, 70 C it reads 6.9 mV (5.7 mV before), against 10 mV.

With the new CMFB the trim bench (``signoff sim signoff/yamfilt.toml trim
--corner tt --samples 20``) found no Newton operating point for sample 15 at
0.55 V, 0 C, mid code, which the first cut found. At that point every one of
the 20 samples of both circuits needs gmin stepping, and the same netlist with
the drain area of xcxt changed by 0.1 % to 0.8 % converges in each of eight
tries, so the point is at the edge of what Newton iteration reaches and not a
second state of the circuit. This is open. The other 19 samples give trimmed
cutoffs from 135.9 Hz (sample 5) to 162.4 Hz (sample 6).

With the extracted OTA in the filter benches the peak grows. The ac bench at
the trimmed code gives +1.38 dB at tt, +1.67 dB at ss_cold and -0.33 dB at
ff_hot, against +1.22 dB, +1.51 dB and -0.95 dB on the schematic. On the ota
bench the extracted OTA lags by 2.52 degrees at 150 Hz at tt, 2.61 degrees at
ss_cold and 3.63 degrees at ff_hot, against 2.43, 2.51 and 2.52 degrees on the
schematic, so its wiring adds excess phase. Its gm1 is 4 % lower at tt, and
with the wiring capacitance the trim code rises by four at every corner (20 at
tt, 22 at ss_cold, 18 at ff_hot).

On the extracted OTA the startup bench read -23.7 mV at tt sample 2, outside
the row. The extracted and the schematic OTA spread alike before the loop: the
ota bench's output common-mode current over 10 samples at tt has a sigma of
0.50 nA extracted and 0.45 nA on the schematic (runs build/s1/mmx and mms);
the draws differ because the instances differ. A third attempt doubled the
sense pairs' width at the same current (92.4/0.15 um, 168 fingers), which
halves their threshold variance. On the schematic at tt, with the trim centred
as it is now, the 10 samples spanned -16.1 mV to +6.0 mV with a sigma of
6.8 mV, against -16.7 mV to +9.2 mV and 7.7 mV with the present pairs (runs
build/s1/st3 and st0). Sample 3 moved from -16.7 mV to -16.1 mV only, so the
rest of the OTA (mostly the output mirrors, whose current error the loop
divides by its gain) now sets the worst samples, and wider sense pairs alone
cannot bring the sigma near the 5 mV that would hold 20 mV at four sigma. The
attempt was not kept. The next step is more CMFB loop gain at the same phase
margin, or output mirrors of larger area.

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
not been traced to one cause. The copy tops are now a third of their bottoms
(118.8/4 over 356.4/4, the same composite W/L within 0.4 % of gm1), which lowers
the node between them and leaves the top more drain voltage. The row reads
3.85 mV on the schematic and 3.76 mV on the extracted OTA at ss_cold, ib scale
1.25 (``signoff sim signoff/yamfilt.toml ota --corner ss_cold``).

CMFB bench without an operating point at ss_cold on the extracted OTA
---------------------------------------------------------------------

With the extracted OTA the cmfb bench at ss_cold (trimmed code 22) finds no
operating point: dynamic gmin stepping, true gmin stepping and source stepping
all fail, so the three CMFB phase margins are not measured there. The ac,
noise, power and startup benches converge at the same corner and code, and the
cmfb bench converges at tt (116.5, 79.9 and 119.2 degrees). On the ota bench the
extracted OTA's first Newton iteration reports a singular matrix at the sink
node wsn at tt and ss_cold before dynamic gmin stepping completes, which the
schematic does not. The same happened on the ota bench at tt with ib scale
0.35, where source stepping stopped at 96 % of the supply. With ngspice's
gminfactor at 3 in place of 10, so that dynamic gmin stepping takes smaller
steps, both find their operating points (cmfb at ss_cold 113.6, 76.0 and 118.9
degrees), and the configurations now set it.

Bulk and chain capacitance of the eight-pair pseudo-resistors
-------------------------------------------------------------

With eight pairs of 176 fingers, the drawn pseudo-resistors carry about 480 fF
on each unit's input node (145 fF of it to vss) and put 1.8 pF on each bulk
node, against the 0.12 pF that the ladder was synthesised for. On the extracted
OTA the divider's gain at 10 Hz falls from 0.494 to 0.442 at tt and gm1 from
28.0 nS to 25.3 nS, and at ff_hot, where the pseudo-resistors conduct, it stays
0.497, so gm1 spreads more with temperature. Between DC and 10 Hz the chain
turns from resistive to capacitive, and divider_dc_gain reads up to 1.12 at tt
with ib scale 0.35 (``signoff sim signoff/yamfilt.toml ota --corner tt``,
extracted). The trimmed codes rise to 26 at tt, 28 at ss_cold and 25 at
ff_hot, which leaves three to six codes of range above them.

The ladder resynthesised for these loads (g1 26.8 nS, cp 1.78 pF, cout 1.23 pF,
gout 0.21, 0.216 and 0.114 nS) put the codes back at 17, 19 and 16, but it
raised the passband peak to +2.20 dB at tt, +2.49 dB at ss_cold and +0.65 dB at
ff_hot, against +1.48 dB, +1.77 dB and +0.36 dB with the present ladder (ac
bench, extracted). The present ladder was kept. Less capacitance under the chain and a synthesis
that carries each input node's capacitance are the next steps.

Divider gain at dc against 10 Hz on the extracted OTA
-----------------------------------------------------

Row divider_dc_gain reads 1.12 at tt with ib scale 0.35 on the extracted OTA.
At tt the pseudo-resistors are capacitive at 10 Hz, so the divider's 10 Hz gain
is the capacitive ratio and sees every capacitance from the bulk node to vss,
while its dc gain is the ratio of the pseudo-resistors alone. The share of each
capacitance group was found by deleting it from a copy of the merged netlist
and rerunning the ota bench at tt with ib scale 0.35 (``signoff sim
signoff/ota.toml ota --corner tt --at ib_scale=0.35 -D reduced=COPY``):

.. list-table:: divider_ratio with capacitance groups removed (extracted, tt, ib scale 0.35)
   :header-rows: 1

   * - netlist
     - divider_ratio
     - bulk_pf
   * - as extracted
     - 1.120
     - 11.66
   * - without the bulk nodes' 494 fF to vss
     - 1.073
     - 11.17
   * - without the chains' inner nodes' capacitance to vss
     - 1.057
     - 11.13
   * - without both
     - 1.011
     - 10.64
   * - inner nodes' capacitance to vss moved onto their devices' wells
     - 1.056
     - 11.19

Each inner node of a chain carries about 50 fF to vss: the met1 columns of its
176 fingers and its gate strap run over the substrate between the well and the
met2 rails. The bulk node's own 494 fF is mostly the wells of the chains' far
halves, 3033 um2 on each bulk node at Magic's 0.12 fF/um2 (364 fF). Drawing
the straps over their own wells therefore takes the ratio to about 1.06 at
best, and the far-half wells stay.

Attempt 1 compensated the divider as a probe is compensated: a shunt chain of
the pseudo-resistor's own pairs (eight pairs of 72 fingers, a tenth of the four
chains' conductance) from each bulk node to a new pin tied to vcm, so that the
dc divider has the same shunt share as the 10 Hz one, and the share tracks over
process and temperature. The ota bench moved that pin together with the p-side
inputs in its junction measurement, so junction_share was unchanged. The
ngspice option klu was needed for the operating point at tt with ib scale
0.35; Sparse 1.3 failed there with every gminfactor, source step count and
pivot setting tried.

.. list-table:: Attempt 1, drawn and extracted (runs build/s1/a1k_ota_*, a1_ac_*, a1_thd_ff)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - divider_ratio, ib scale 0.35 / 1 / 1.25
     - 1.037 / 1.021 / 1.015
     - 0.954 / 0.848 / 0.817
     - 1.001 / 1.001 / 1.001
   * - gm1 at ib scale 1
     - 24.8 nS (25.3 before)
     - 25.9 nS (26.4)
     - 25.3 nS (27.9)
   * - passband_high, trimmed code
     - +1.46 dB, code 28
     - +1.84 dB, code 29
     - -0.43 dB, code 26
   * - thd at 0.55 V
     -
     -
     - 1.063 % (0.82 % before)

divider_dc_gain was met at every corner, but thd_hot_low_supply was lost. At
ff 70 C one pseudo-resistor conducts 215 pS, more than a unit's 155 pS
admittance at 10 Hz, so there the divider is resistive in the band and the
shunt chains carry signal. The schematic at ff_hot and 0.55 V isolates it
(``signoff sim signoff/yamfilt.toml thd --corner ff_hot --at vdd=0.55
--schematic``):

.. list-table:: THD at ff_hot and 0.55 V, schematic
   :header-rows: 1

   * - shunt
     - thd_pct
     - input_mvpp
   * - none
     - 0.953
     - 578.8
   * - attempt 1 (eight pairs of 72 fingers to vcm)
     - 1.291
     - 588.5
   * - attempt 1 with the pin on an ideal source
     - 1.291
     - 588.5
   * - sixteen pairs of 144 fingers, same conductance
     - 1.474
     - 593.1
   * - one chain of sixteen pairs from bp to bn
     - 1.484
     - 593.0
   * - linear 11.3 GOhm resistors (88 pS, the chain's conductance at ff 70 C)
     - 1.013
     - 580.6

The loss is not the modulation of vcm, and not the shunt chain's own curvature
(the more linear sixteen-pair chain is worse); a chain raises the input needed
for 500 mVpp five times more than a linear resistor of its conductance. Its
cause was not found. The shunt was not kept, and the OTA is as before.

Attempt 2 halved the shunt (eight pairs of 36 fingers, a twentieth of the
chains' conductance), drawn and extracted: divider_ratio 1.060 and 1.053 at tt
with ib scale 1 and 1.25 (its supply transient at ib scale 0.35 stopped with a
time step too small), 0.99 to 0.84 at ss_cold and 1.002 at ff_hot, with THD at
ff_hot and 0.55 V of 0.936 % (runs build/s1/s36_*). The row is still missed at
tt. Attempt 3 kept the half shunt and drew the chains' gate straps over their
own wells. Each inner node then has 38 fF to vss in place of 50 fF, so most of
it is the met1 columns and met2 rails above the well, while each bulk node's
well grows from 3033 um2 to 4894 um2 (685 fF to vss with the shunt's own
wells): 1.079, 1.061 and 1.054 at tt (run build/s1/strap_tt). Neither was kept.

The row needs either about a tenth of the chains' conductance as a shunt, which
takes THD at ff_hot and 0.55 V past 1 %, or about 1 pF less capacitance from
the bulk nodes and the chains' inner nodes to vss. The far-half wells alone
hold the ratio near 1.07. Next steps: a chain layout whose inner nodes are
wired over their own wells, with a shunt of a few percent, and the cause of
the shunt chain's distortion at ff_hot.

Diode headroom over the OTAs' current range
-------------------------------------------

With ib1 at 1.26 Idac the OTAs' ib pins carry from 0.47 (ota3 at code 0) to
1.69 (ota2 at code 31) times the ota bench's 20.2 nA, and at its trimmed code
ota2 runs near 1.36 at ss_cold. The project rows on the ota bench are judged at
ib scale 0.35, 1 and 1.25 (saturation_margin at 1 and 1.25). Outside them, on
the ota bench (``--at ib_scale=0.47,1,1.36``, schematic runs build/s1/p0_ff and
p0_ss, extracted runs build/s1/hr_*):

- ff_hot, ib scale 0.47: the pMOS diodes (the ib diode and p1, p2) sit 28 mV
  below 4 UT (-28.3 mV schematic, -28.0 mV extracted), the nMOS diodes meet it.
- ss_cold, ib scale 1.36: source-to-well bias 100.5 mV schematic and 100.2 mV
  extracted against the row's 100 mV, saturation margin 3.2 mV and 3.1 mV.
- ff_hot, ib scale 0.67 (ota3 at its trimmed code): the pMOS diodes 11.5 mV
  below 4 UT (extracted).
- ss_cold, ib scale 1.67 (extracted): 105.6 mV and -3.2 mV.

One attempt halved the width of every pfet_01v8_lvt unit of the OTA, diodes and
copies alike, so that the ratios hold and each diode's VSG rises by n UT ln 2:
+1.9 mV at ff_hot with ib scale 0.47, but -10.8 mV at ss_cold with ib scale 1,
where the present units leave 5.5 mV (schematic, runs build/s1/p_*). It was not
kept. A diode's VSG moves by about n UT ln 3.6 from the lowest current to the
highest and by the threshold's spread from ff 70 C to ss 0 C, and at 0.55 V the
pMOS diodes, the nMOS copies under them and the pair's drains share one supply,
so one W/L cannot hold 4 UT at both ends. Two more attempts, on the schematic
(runs build/s1/L16_* and k08_*, against k1_* for the present units):

- every pfet_01v8_lvt unit at L = 16 um with its width kept, the same W/L as
  the first attempt: +2.0 mV at ff_hot with ib scale 0.47 and -10.5 mV at
  ss_cold with ib scale 1;
- every unit at 0.8 of its width, at the currents that the trimmed filter runs:
  -1.1 mV at ff_hot with ib scale 0.67 (ota3 at its code 15) against -11.8 mV
  now, and -3.5 mV at ss_cold with ib scale 1.36 (ota2 at its code 18) against
  +3.2 mV now.

Scaling W/L by k moves the ff_hot margin by about 40 mV times ln(1/k) and the
ss_cold one by about -23 mV times ln(1/k) (from these runs), so the trimmed
ota3 at ff_hot needs k below 0.75 and the trimmed ota2 at ss_cold k above
0.87. No single unit size holds both, and even at the trimmed codes ota3's
pMOS diodes at ff_hot sit 11.5 mV below 4 UT on the extracted OTA (ib scale
0.67, run build/s1/ffl). None of the attempts was kept.

Trimmed run of tt sample 12 without an operating point
------------------------------------------------------

The trim bench found no operating point for tt sample 12 at code 25, 0.6 V and
27 C on the extracted OTA: dynamic and true gmin stepping and source stepping
all failed with Sparse 1.3, while the last iterations moved no node by more
than 15 uV. The same deck with ngspice's KLU solver (option klu) finds the
point, and a whole sign-off run with KLU in every bench gave all 20 trimmed
samples (136.0 Hz to 163.2 Hz). KLU could not stay in the configurations:
ngspice 45 runs no noise analysis with it, and the thd and range transients at
tt did not finish in 30 minutes. The trim decks, which run op and ac only, now
set it themselves (yamfilt/trim.py), and every other bench keeps Sparse.

Trim codes near the top of the DAC on the extracted OTA
-------------------------------------------------------

With ib1 at 1.06 Idac, the value that put ota1 at the synthesis' g1 on the
schematic OTA, the extracted OTA's lower gm1 and its divider capacitance left
the cutoff at mid code at 125.5 Hz at tt, and the trim pass chose codes 26, 28
and 25 at tt, ss_cold and ff_hot, and up to 29 over the mismatch seeds, three
to six codes from the end of the range. The output mirror of the bias cell now
gives 1.26 Idac (two 63 um devices for ib1, 64.9 um for ib2 and 67.4 um for
ib3 against the 50 um unit), so that mid code sits near 150 Hz: codes 17, 18
and 15, and 15 to 19 over 20 seeds (sign-off run on commit 472f796). The
trimmed currents are unchanged, since the trimmed cutoff sets them; the power
at mid code rises from 0.301 uW to 0.354 uW, and at ss_cold the ib pins keep
4.1 UT at code 31 (4.4 UT before).

Wells that the extraction leaves out
------------------------------------

Magic's sky130 extraction gives each n-well only its area term (0.12 fF/um2) to
vss, and the top level's well diodes had been dropped when the extracted OTA
came in. With the wells of layout/ota.py as drawn (82 wells, 77 of them
minimum-width strips; bp and bn 3033 um2 and 7244 um of edge, each heavy input
port 1484 um2 and 3547 um) put back as whole ps2nw diodes beside each OTA and
the area term taken out of the extracted netlist (commit a1fbd9c, extracted
OTA), the ota bench at tt reads bulk_pf 15.2 pF (11.7 pF before), gm1 19.4 nS
at ib scale 1 (25.3 nS), divider_ratio 1.43 and no operating point at ib scale
0.35, and the ac bench at tt reads 100.8 Hz at mid code, trim code 31, a trimmed
cutoff of 128.5 Hz and +1.82 dB of passband peak. The edges of the strips are
almost all of it (0.58 fF/um against 0.09 fF/um2). The fix is compact wells, one
for each well net, and a ladder synthesised for the loads that remain. With
both (sign-off run on 541709e, extracted) bulk_pf reads 10.9 pF and gm1 26.9 nS at tt, the
junction beyond the area term is 0.057 pF on each bulk node, mid code gives
150.5 Hz at tt and the corners trim to codes 14 to 18.

Operating point at ib scale 0.35 with the well diodes
-----------------------------------------------------

With the ps2nw diodes of the bulk nodes in the ota bench, its run at tt and ib
scale 0.35 found no operating point: Newton iteration, gmin stepping and source
stepping all failed, both with the wells as drawn and with the compact wells.
A linear capacitor in place of the diodes, or a diode with its area term alone,
converged, and so did the full diodes once Newton iteration was allowed 10,000
iterations before gmin stepping (itl1, 2,000 in the configurations). KLU, finer
gmin stepping and more source steps did not help. Set in both configurations,
the larger limit made the filter benches three times slower, since their
operating points go on to gmin stepping after Newton iteration fails anyway, so
only the ota and gate loop decks set it.

Chain stacks against the tap rule
---------------------------------

The first compact drawing of the pseudo-resistor chains (each stage folded into
two diffusion rows inside one well for each bulk net) gave 832 Magic DRC errors
(licon.14), because the contact pad at the end of each poly bar stood 0.145 um
from the tap diffusion against 0.19 um. The taps now stand 0.9 um past the end
of the diffusion, which leaves 0.245 um.

Chain stacks with split nets
----------------------------

The same drawing first extracted 366 nets against the schematic's 110. The poly
bars and li strips that carry one net between the sub-stages of a stage were not
joined, because the li of one sub-stage cannot cross the bar of the other net.
They are now joined by met1 straps at alternating ends of the stack, and the
strips of the bulk net run straight to the taps.

Gate loop out of range at sf, 0.55 V, 0 C
-----------------------------------------

The replica loop holds the replica's source at the VGS of xna, an nFET, and the
pair's gate follows at one pFET VSG below the source. From ss to sf at 0.55 V
and 0 C the nFET's diode voltage falls 46 mV and the pair needs 33 mV more VSG,
so vb falls from 99.7 mV to 27.2 mV (schematic, ib scale 1), the ota bench's
saturation margin reads -67 mV (extracted) and the ac and trim benches find no
operating point at 0 C. Three resizings were tried on the schematic: xna at
w = 0.42 um (vb 121 mV at sf but 234 mV at ss_cold, about 200 mV of forward
source-to-well bias), the replica as pfet_01v8_lvt at l = 0.35 um (vb 148 mV and
255 mV, a wider gap) and xna as a regular-VT nFET of 27/1 um (vb 17 mV and 69
mV). At ss_cold the OTA already sits 3.8 mV above its vb floor and 2.4 mV under
the 100 mV source-to-well limit, so a resize that lifts sf breaks ss_cold. The
fix needs a second path that holds vb near 4 UT at the cold slow corners and
takes over from the replica there. None of the attempts was kept.

Gate loop out of range at fs, 0.55 V, 70 C
------------------------------------------

The same skew runs the other way at fs: vb sits at 378 mV, the saturation
margin reads -48 mV at ib scale 1 and -85 mV at 0.35, and dc_gain_db 39.6 dB at
ib scale 0.35 (extracted). The trim bench at fs selects code 10 (169.3 Hz at
mid code) and the trimmed cutoff spans 138.2 Hz to 180.1 Hz. No attempt has
been made on this corner yet.

Divider shelf at 70 C
---------------------

At 70 C each pseudo-resistor chain conducts about 1 nS, so below about 60 Hz
the divider's weights are those of its chains, while above they are those of
its capacitors, and the bulk node's capacitance to vss has no conductance to
match it. On the ota bench at ff_hot (extracted, before the compact wells) the
heavy input's gain at 150 Hz was 0.894 to 0.897 of its gain at 10 Hz and its
phase 1.9 degrees behind. A chain of cut-off pairs from bp to bn, sized by the
ratio of the bulk node's capacitance to the divider's, removes it: with 48
fingers a device the shelf read 0.979 to 0.982, with 60 fingers 0.998 to 1.0005
and the lag under 0.12 degrees. The 60-finger chain took thd_hot_low_supply
from 0.83 % to 1.23 %, though. Schematic runs with linear resistors of 10.3 GOhm
and 2.57 GOhm across bp and bn gave 1.09 % and 1.46 % against 0.96 % without,
so the shunt itself is the cause and not the chain's curvature: with the light
inputs still, the heavy input's two chains and the light inputs' two chains
see equal and opposite halves of the swing and their curvature cancels, and a
conductance from the bulk node to ground breaks that balance. No chain was
kept. With the compact wells (sign-off run on 541709e, extracted) divider_lag is met at
every corner (-0.94 degrees at worst, ff_hot with ib scale 0.35) and
divider_shelf reads 0.953 to 0.956 at ff_hot, where it stays missed.

Model blocks without an operating point
---------------------------------------

The model's block deck first held the three OTAs side by side on the bias
cell's outputs, with their inputs and outputs driven from the mid-rail, and
Newton iteration found no operating point at tt (source stepping stopped at
0.34 V). Each OTA now runs in a deck of its own, and the bias outputs that it
leaves free end in 10 MOhm to vdd, since a floating output left source stepping
a singular matrix. With the drives referred to the mid-rail, ota3 at ss_cold
still had no operating point; referred to an ideal vdd/2, as on the ota bench,
ota1 at code 18 had none (the model command run by hand on the headers and
extracted netlist that an earlier sign-off run left in build/). At ss_cold
Sparse failed on one OTA where KLU converged and KLU on another where Sparse
converged, and ngspice 45 runs no noise analysis with KLU. The deck's operating
point is now found first, by Sparse or else by KLU, and handed to the analyses
as nodesets.

Model without the ports' conductance
------------------------------------

The first model rebuilt the dividers from a unit capacitor and a bulk
capacitance fitted to the block deck's currents, and loaded each ladder node
with the ports' capacitance alone. At ff_hot it put the mid-code cutoff 4.8 %
above the whole filter's (170.1 Hz, model, against 162.4 Hz, extracted, from
the model command run by hand on the ff_hot header and extracted netlist that
an earlier sign-off run left in build/) and the trimmed passband peak 2 dB too
high, because at 70 C the pseudo-resistors and the well junctions on the ports
load the ladder nodes with conductance (the unit's pseudo-resistor corner is 76
Hz there against 0.85 Hz at tt). The model now takes each OTA's whole input
admittance matrix from the block deck, and the error at ff_hot is -0.5 %
(model_fc, sign-off run on 2f27ccf).

Ladder loads at half their value
--------------------------------

The ota bench prints gout_ns and cout_pf as half the differential current per
volt of differential drive, which is half the per-side conductance and
capacitance that the ladder equations take. The ladder was synthesised with
them as printed (gout 0.249 nS and cout 1.25 pF for ota1, against 0.50 nS and
2.50 pF per side from the model's block deck at tt on the extracted OTA), and the missing load was
absorbed when g1 was set from the ac bench's cutoff at mid code. The model,
which takes the output admittance from its own deck, matches the filter within
0.2 % at tt with the ladder as drawn. A ladder synthesised with the loads
doubled, put into the model with today's OTAs (model, blocks of the sign-off
run on 012148e at tt), gives 163.7 Hz and a passband peak of 1.95 dB at tt, so doubling the loads alone does not help
passband_high; its cause is the OTAs' excess phase, which the synthesis does
not carry. The ladder was left as drawn.

Noise integral short of the band
--------------------------------

The noise and range benches swept ``noise v(outp,outn) vsp dec 20 1 150``.
Twenty points a decade from 1 Hz end at 141.25 Hz, below the stop frequency,
and onoise_total integrates over the swept points only, so every integrated
noise figure covered 1 Hz to 141 Hz: 179.7 uV at tt (code 16, extracted,
sign-off run on 2f27ccf), which met the 180 uV stretch goal by 0.3 uV. Both
benches now sweep 597 points linearly from 1 Hz to 150 Hz, 0.25 Hz apart, and
tests/test_noise_band.py runs the noise line of each bench that integrates the
noise on resistors of a known flat density and holds the integral to the band.
The noise bench then reads 181.9 uV at tt, 166.4 uV at ss_cold and 178.8 uV at
ff_hot, and the dynamic range 62.6 dB (extracted, sign-off run on 48a1b2e);
the stretch goal is missed at tt and listed.
