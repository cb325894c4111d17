Design review
=============

The plan was reviewed before design work began, the first landing was reviewed
again (R12 to R22), a second reading of the plan gave two more cases (I1 and
I2), and the corners' landing was reviewed (R23 to R31). The table keeps every
finding, the fix that was taken, the run that covers it and its status. Figures
are schematic ngspice runs of the ota bench (``signoff sim signoff/yamfilt.toml
ota --corner CORNER --samples 0``) at ib scale 1 unless another bench is named
or a status says extracted; the sign-off run on 541709e and the crossings on
541709e simulate the extracted OTA with the junctions of its drawn wells, and
the bias cell and the mid-rail as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 17 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Long-channel pfet_01v8 cannot carry its current at 0.55 V, so every row
       fails at ss_cold.
     - fatal
     - Input and degeneration devices are pfet_01v8 at 0.15 um in 0.55 um
       fingers (126 a side), mirrors and tails are lvt, and a replica loop
       drives the pair's gate.
     - ota bench at ss_cold, then every row at ss_cold
     - Closed on the ota bench: at ss_cold the pair carries its current with
       the gate at 100 mV and 91.6 mV of source-to-well bias, from a Newton
       operating point.
   * - R2
     - gmin of 1 pS swamps the pseudo-resistors and removes the OTAs' DC
       feedback.
     - serious
     - gmin = 1e-18 with abstol = 1e-16, and the row divider_dc_gain.
     - divider_dc_gain at every corner and ib scale
     - Met on the schematic: 0.81 at ss_cold, 0.98 at tt, 1.00 at ff_hot (ib
       scale 1). On the extracted OTA with its drawn wells the row reads 1.051
       at tt with ib scale 0.35 (sign-off run on 541709e, extracted; missed, three
       attempts in the failure notes, listed).
   * - R3
     - Junction leakage takes over the bulk node at 70 C.
     - serious
     - Pseudo-resistors of four anti-parallel pairs of 88 fingers, degeneration
       well moved to vcm, rows junction_share and source_well_bias.
     - junction_share, source_well_bias
     - Met (sign-off run on 541709e, extracted): junction share 0.26 at ss_cold with ib
       scale 1.25, 0.005 at ff_hot.
   * - R4
     - The trimmed cutoff drifts with the source-to-well bias.
     - serious
     - The replica loop holds the pair's drain-source voltage near 4.5 UT, the
       bias currents follow the reference within 1 %, the trim bench prints
       every point.
     - cutoff_trimmed rows, trim bench
     - Open. gm/I follows the gate-to-well voltage, not the source-to-well
       bias: at tt gm1 moves -6 % to +7 % over 0 C to 70 C with the loop, and
       within 2.2 % with the gate-to-well voltage held, which leaves the pair
       49 mV short of 4 UT at 70 C (three attempts in the failure notes).
   * - R5
     - Output headroom is worst at ff, 70 C, 0.55 V.
     - serious
     - Output devices saturated down to 125 mV from each rail;
       thd_hot_low_supply.
     - thd_hot_low_supply, ota bench
     - At ff_hot and 0.55 V with the outputs at 150 mV and 400 mV, gm1 keeps
       99.8 % of its value at vcm. The pMOS output sources at L = 8 um and
       eight-pair pseudo-resistors bring THD there to 0.82 % on the extracted
       OTA (signoff run on e78e4b9).
   * - R6
     - A stacked nfet mid-rail sits low from body effect.
     - serious
     - Two pfet_01v8_lvt diodes of 20/20 um in own wells, rows midrail_alone
       and midrail_error.
     - midrail bench, startup bench
     - Met on the midrail bench at every corner (0.17 mV at most).
   * - R7
     - The divider loads are missing from the synthesis and the model.
     - serious
     - The synthesis carries divider couplings, Cp, Cout, gout and the load.
     - ac bench fc at mid code
     - Mid-code fc 149.4 Hz at tt.
   * - R8
     - The CMFB loop cannot be opened in an extracted cell.
     - serious
     - cmo and cmi are ports.
     - cmfb_pm rows
     - See signoff/pending.
   * - R9
     - eta is lower than planned, so power does not close.
     - serious
     - g1 of 30 nS from 141 nA an OTA at tt.
     - power
     - See the README.
   * - R10
     - vL swings more than the output at 10 Hz.
     - minor
     - THD judged at 500 mVpp at the output.
     - thd rows
     - See the README.
   * - R11
     - The range stretch row needs more than the plan gave.
     - minor
     - None.
     - range_stretch
     - Printed, stretch.
   * - R12
     - The OTA has no operating range.
     - fatal
     - Headroom designed at both extremes, saturation_margin row.
     - saturation_margin at every corner, ib scale 1 and 1.25
     - Met (sign-off run on 541709e, extracted): 3.8 mV at ss_cold, 8.0 mV at ff_hot.
       At ib scale 0.35 and ff_hot the pMOS diodes sit 41 mV short, at 0.44
       (ota3 at code 0) 31 mV short and at 0.61 (ota3 at its trimmed code 14)
       15.9 mV short; ota2 at its trimmed code at ss_cold (ib scale 1.35) has
       99.8 mV of source-to-well bias and 9.96 mV of bulk offset (ota bench,
       ``--at ib_scale=0.44,0.61`` at ff_hot and ``1.35,1.67`` at ss_cold, on
       541709e, extracted). Listed, with three attempts and the analysis in
       the failure notes.
   * - R13
     - Hot diodes fall under 2 UT.
     - serious
     - pMOS units of 57.6/8 over 19.2/8, nMOS diode units of 117/4 over 39/4.
     - saturation_margin
     - As R12.
   * - R14
     - The pseudo-resistor corner reaches the passband at 70 C.
     - serious
     - Divider ratio at 1 Hz against 10 Hz, row divider_flat.
     - divider_flat
     - Met: 1.0006 to 1.018 at every corner and ib scale (sign-off run on 541709e, extracted).
   * - R15
     - The OTA gain is 29 dB.
     - serious
     - Self-cascode output tops at 18 and 37 times their bottoms, row
       ota_dc_gain.
     - ota_dc_gain
     - Met: 43.6 dB to 45.7 dB.
   * - R16
     - Operating points from the transient fallback.
     - serious
     - optran with a zero step in every configuration and in the command
       benches' .spiceinit.
     - every bench
     - Closed: a failed Newton point fails the run.
   * - R17
     - Rows judged at mid code, and THD at the input.
     - serious
     - Filter benches run at their corner's trim code (yamfilt.bench), THD at
       500 mVpp out.
     - every filter row
     - Closed.
   * - R18
     - Mismatch spread of unknown cause.
     - serious
     - Offsets measured on the ota bench over 10 seeds (differential offset
       current sigma 0.38 nA, about 13 mV at the heavy input).
     - mismatch rows
     - See signoff/pending.
   * - R19
     - Wells without junctions.
     - minor
     - ps2nw diodes on every well node in yamfilt.sp, areas estimated from the
       schematic.
     - midrail and startup rows
     - Superseded by R23: the extraction gives the OTA's wells their area
       capacitance only, and cells/ota_wells.sp (generated by layout/ota.py)
       adds their edge and leakage beside each OTA. The mid-rail's lower well
       keeps an estimated diode (cells/yamfilt.sp).
   * - R20
     - A negative figure under a lone max.
     - minor
     - source_well_mv declared as printed.
     - source_well_bias at ff_hot
     - Closed (-49 mV at ff_hot).
   * - R21
     - The trimmed cutoff drifts with temperature.
     - serious
     - Bias drains held at their references' level.
     - bias_drift rows, cutoff_trimmed rows
     - Bias drift within 0.63 % at every corner.
   * - R22
     - Figures that cannot be remade.
     - minor
     - benches/bias.sp and benches/midrail.sp run by signoff sim.
     - reading doc/ against benches/
     - Closed.
   * - R23
     - The drawn wells are only partly simulated: the extraction gives each
       n-well its area term alone, and 77 of the OTA's 82 wells were
       minimum-width strips, almost all edge.
     - fatal
     - layout/ota.py writes cells/ota_wells.sp from the wells that it draws, a
       ps2nw diode for each well net, which the top level and the ota bench
       put beside each OTA; layout/reduce.py takes Magic's area term out of
       each net's capacitance. One compact well for each well net (bp and bn
       3279 um2 and 404 um of edge), and the ladder synthesised again for the
       loads that remain.
     - bulk_junction, port_junction and bulk_offset at every corner, every
       filter row
     - The wells and the ladder are in (sign-off run on 541709e, extracted):
       bulk_junction 0.020 pF to 0.093 pF, port_junction 0.013 pF to
       0.032 pF, bulk_offset -1.9 mV to 9.5 mV; mid-code cutoff 150.5 Hz at
       tt and trim codes 14 to 18. passband_high and the trimmed-cutoff rows
       stay on signoff/pending. The failing case before the fix is in the
       failure notes ("Wells that the extraction leaves out").
   * - R24
     - The gate loop's stability is not shown.
     - serious
     - benches/gate_loop.sp steps a 1 % current into vb and reads the loop's
       phase margin from the same injection.
     - gate_loop_step and gate_loop_margin at every corner and ib scale
     - Met (sign-off run on 541709e, extracted): overshoot 0.03 % at most, phase margin
       78.9 to 80.2 degrees.
   * - R25
     - The OTA leaves its range at sf, 0.55 V, 0 C.
     - serious
     - None kept: three resizings of the gate loop each lifted sf by breaking
       ss_cold (failure notes, "Gate loop out of range at sf, 0.55 V, 0 C").
     - ota bench, trim and ac at (sf, 0.55 V, 0 C), crossings below
     - Open (crossings below, on 541709e, extracted): saturation margin -67 mV, no
       operating point for the trim and ac benches. On signoff/pending.
   * - R26
     - The trimmed cutoff drifts more at fs.
     - serious
     - None yet; the drift's redesign follows the model.
     - trim at (fs, 0.55 V, 70 C), crossings below
     - Open (crossings below, on 541709e, extracted): trimmed at code 14, 139.4 Hz to
       172.7 Hz. On signoff/pending.
   * - R27
     - The OTAs' phase moves the cutoff and fills the notch.
     - serious
     - The ota bench prints gm1 at 150 Hz (gm1_150hz_ns) and its phase
       (gm1_phase_deg) for the model.
     - model_fc and the passband rows
     - Printed at every corner (sign-off run on 541709e, extracted): -2.9 degrees at tt,
       -4.1 degrees at ff_hot and -8.2 degrees at ff_hot with ib scale 0.35.
       The model takes each OTA's transconductance as a measured spectrum, so
       the phase is in it: model_fc, at the code that the corner's trim pass
       selects, is met at every corner, +0.17 %, +0.64 % and -0.50 % (sign-off
       run on 2f27ccf, model against extracted).
   * - R28
     - A status that the run does not show (R19).
     - minor
     - Every status names the run or file that shows it; R19 corrected.
     - reading this table against the runs it names
     - R19 and R23 to R31 name their runs or files.
   * - R29
     - The divider is resistive inside the band at 70 C.
     - serious
     - Rows divider_shelf (150 Hz against 10 Hz) and divider_lag on the ota
       bench. Three shunts across the bulk nodes (chains of 48 and 60
       fingers, and linear resistors) either missed the row or took
       thd_hot_low_supply past 1 %; none was kept (failure notes, "Divider
       shelf at 70 C").
     - divider_shelf and divider_lag at every corner and ib scale
     - divider_lag met, -0.94 degrees at worst (ff_hot, ib scale 0.35);
       divider_shelf 0.953 to 0.956 at ff_hot, met at tt and ss_cold (sign-off
       run on 541709e, extracted). On signoff/pending.
   * - R30
     - Well-diode corner multipliers pinned at 1.
     - minor
     - cells/well_diode.spice takes the multipliers of the kit's corner files,
       keyed on the corner's varactor multiplier; sf and fs take the ss and ff
       figures, as written beside them.
     - reading cells/well_diode.spice
     - Closed; the file says what sf and fs leave out.
   * - R31
     - ``make sim`` fails in a fresh clone.
     - serious
     - ``make sim`` depends on ``make layout``.
     - ``make sim`` in a fresh clone
     - Closed: in a fresh clone of a48f5fe, ``make sim`` drew and extracted
       the OTA and printed the ac, noise, thd and power figures of tt in 3.8
       minutes (exit 2, since passband_high is missed at tt).
   * - R32
     - The noise integral ended at 141.25 Hz.
     - minor
     - A linear sweep ending on 150 Hz, tested on resistors.
     - noise rows, range_stretch
     - Closed: 181.9 uV at tt (extracted, sign-off run on 48a1b2e); stretch
       missed, listed.
   * - I1
     - Rows judged at mid code: at a fast corner a part with 27 dB after trim
       could pass the 30 dB row, and the trimmed passband above 87 Hz was never
       tested.
     - serious
     - As R17.
     - every filter row
     - Closed.
   * - I2
     - The output stage planned with 160 mV to each rail leaves no room for 500
       mVpp at 0.55 V and 70 C.
     - serious
     - 125 mV to each rail, THD run at ff_hot and 0.55 V.
     - thd_hot_low_supply
     - Met, 0.82 % on the extracted OTA (signoff run on e78e4b9).

Input width at the extreme corners
----------------------------------

The pair is 126 fingers of 0.55/0.15 um a side (69.3 um), with the degeneration
at twice that width. Fingers of 0.55 um carry the most current per um at ss,
0 C. The figures are from the ota bench at ib scale 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - source-to-well bias (mV)
     - 91.6
     - 29.1
     - -49.4
   * - gate of the pair (mV)
     - 99.7
     - 175
     - 289
   * - drain headroom of the pair (mV)
     - 110
     - 115
     - 127
   * - junction share of the bulk conductance
     - 0.228
     - 0.027
     - 0.004
   * - unit-input gm (nS)
     - 29.3
     - 28.3
     - 27.9

One width meets both extremes. At ss_cold and ib scale 1.25 the forward bias
reaches 98 mV against the 100 mV rule, and the junction share 0.32 against
one third, so that corner has little margin left.

Crossings
---------

Each block's shortest bench was run once at four crossings outside CI, on
commit 472f796 with the extracted OTA (the bias cell and the mid-rail as
schematics): at ss, 0.55 V, 70 C (``signoff sim CONFIG BENCH --corner ss_cold
--at temp=70 --samples 0``), at ff, 0.55 V, 0 C (``--corner ff_hot --at
vdd=0.55 --at temp=0``), and with passives against transistors, ss devices with
low resistors and capacitors at 0.55 V, 0 C and ff devices with high ones at
0.65 V, 70 C (two extra corners, ss_rc_low and ff_rc_high, in a scratch
configuration CONFIG that includes signoff/yamfilt.toml). The ota bench ran at
ib scale 0.35, 1 and 1.25 and the table gives ib scale 1; the ac bench ran at
the code that the crossing's own trim pass selects. They replace the crossings
run on the schematic of commit a696e5f.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0.55 V, 70 C
     - ff, 0.55 V, 0 C
     - ss devices, low passives
     - ff devices, high passives
   * - ota: gm1 (nS)
     - 30.8
     - 22.6
     - 25.7
     - 27.8
   * - ota: source-to-well bias (mV)
     - 39.1
     - 55.6
     - 91.0
     - -49.4
   * - ota: saturation margin (mV)
     - 11.4
     - 10.9
     - 5.4
     - 8.0
   * - ota: junction share
     - 0.083
     - 0.017
     - 0.210
     - 0.004
   * - ota: divider_ratio (ib scale 0.35 / 1 / 1.25)
     - 1.013 / 1.004 / 1.002
     - 1.140 / 1.125 / 1.119
     - 1.055 / 0.932 / 0.893
     - 1.003 / 1.003 / 1.003
   * - bias: drift of ib1 against PTAT (%)
     - 0.06
     - -0.04
     - -0.40
     - 0.07
   * - bias: least headroom (UT)
     - 7.0
     - 8.6
     - 4.1
     - 11.4
   * - midrail: vcm less vdd/2 (mV)
     - 6.9
     - 0.0
     - 0.1
     - 0.2
   * - ac: trim code (mid-code cutoff)
     - 18 (144.6 Hz)
     - 15 (151.5 Hz)
     - 9 (174.4 Hz)
     - 26 (125.5 Hz)
   * - ac: lowest passband gain (dB)
     - -0.53
     - -0.17
     - -0.16
     - -0.91
   * - ac: highest passband gain (dB)
     - 0.32
     - 1.47
     - 1.95
     - 0.09
   * - ac: 10 Hz less 450 Hz (dB)
     - 35.6
     - 35.8
     - 35.6
     - 36.1

The bias and mid-rail rows hold at every crossing but dac_switch_drop, which
reads 39 mV, 70 mV and 174 mV at the ss 70 C, ff 0 C and ff high-passive
crossings against its 10 mV. That row is held at ss_cold only, because
elsewhere a closed switch's drop is matched by the reference switch (dac_law
holds within 0.54 % at every crossing). The ota rows hold where they hold at
the corners, with the same two exceptions: divider_dc_gain is missed wherever
the pseudo-resistors are capacitive at 10 Hz and the junctions leak little
(1.12 to 1.14 at ff, 0 C, and 1.055 at ib scale 0.35 with ss devices and low
passives), and saturation_margin at ib scale 0.35 at ff, 70 C is -41 mV (the
row is held at ib scale 1 and 1.25; both are listed). The passband peak of
passband_high reaches 1.95 dB with ss devices and low passives, where the
mid-code cutoff is highest and the code lowest; it is the same open row.

Crossings at the mixed process corners
--------------------------------------

The ota bench, the trim command and the ac bench were run once at sf, 0.55 V,
0 C and at fs, 0.55 V, 70 C, outside CI, on commit 541709e with the extracted
OTA and the drawn wells of cells/ota_wells.sp (the bias cell and the mid-rail as
schematics): ``signoff sim CONFIG BENCH --corner sf_cold_low --samples 0`` and
``--corner fs_hot_low``, where CONFIG is a scratch configuration that includes
signoff/yamfilt.toml and adds the two corners with typical passives. The ota
figures are at ib scale 1; the ac bench ran at the code that the crossing's own
trim pass selects.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf, 0.55 V, 0 C
     - fs, 0.55 V, 70 C
   * - ota: gate of the pair (mV)
     - 27.2
     - 377.6
   * - ota: source-to-well bias (mV)
     - 55.3
     - 50.0
   * - ota: saturation margin (mV, ib scale 1 / 1.25)
     - -67.0 / -67.6
     - -47.9 / -37.9
   * - ota: gm1 at 10 Hz and 150 Hz (nS)
     - 24.09, 24.07
     - 33.12, 32.49
   * - ota: gm1 phase at 150 Hz (degrees)
     - -2.9
     - -3.4
   * - ota: divider shelf and lag at 150 Hz
     - 1.000, 0.00 degrees
     - 0.982, -0.73 degrees (0.974, -1.05 degrees at ib scale 0.35)
   * - ota: divider_ratio (ib scale 0.35 / 1 / 1.25)
     - 1.021 / 0.922 / 0.889
     - 1.000 / 1.000 / 1.000
   * - ota: dc gain (dB, ib scale 0.35)
     - 41.4
     - 39.6
   * - ota: bulk offset (mV, worst ib scale)
     - 6.2
     - -0.5
   * - trim: code (cutoff at mid code, 0.6 V, 27 C)
     - no operating point
     - 14 (157.6 Hz)
   * - trim: trimmed cutoff over 0.55 V to 0.65 V, 0 C to 70 C
     - no operating point
     - 139.4 Hz to 172.7 Hz
   * - ac: lowest and highest passband gain (dB)
     - no operating point
     - -1.71, -0.70
   * - ac: 10 Hz less 450 Hz (dB)
     - no operating point
     - 40.8

At sf, 0 C the gate loop leaves the pair's gate at 27 mV, its saturation margin
is -67 mV, and the filter has no Newton operating point at 0.55 V, 0 C (R25):
the three resizings of the gate loop in the failure notes ("Gate loop out of
range at sf, 0.55 V, 0 C") each lifted sf by breaking ss_cold, and the item
stays on signoff/pending. At fs, 70 C the gate sits at 378 mV and the margin is
-48 mV; the filter works but its OTAs leave saturation, so the passband falls
to -1.71 dB and the trimmed cutoff, trimmed at code 14, spans 139.4 Hz to
172.7 Hz (-8.1 % to +13.8 % of 151.75 Hz at 0.6 V, 27 C), the drift of R26,
which is on signoff/pending. The divider misses its shelf and lag rows there at
ib scale 0.35 only.
