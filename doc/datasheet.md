# yamfilt datasheet

yamfilt is a fully differential third-order elliptic low-pass filter for the ECG channel of a wearable patch, built as a hard macro in SKY130. It runs from 0.55 V to 0.65 V at 0 C to 70 C, has a 150 Hz cutoff that a 5-bit code trims, and draws 0.35 uW at 0.6 V. It is the anti-alias filter ahead of the channel's converter, and the chopper-stabilised front end that comes ahead of it later shares its bias DAC.

## Description

The filter is a gm-C simulation of a doubly terminated LC ladder with 0.5 dB ripple and 35 dB of stopband, scaled to a 150 Hz -3 dB cutoff. Three identical OTAs realise it. Each OTA has three inputs summed by a 2:1:1 divider of MIM capacitors onto the bulks of a pfet_01v8 input pair, so that one OTA adds its ladder node's feedback, its neighbour's signal and the input in one stage. The input also drives the second and third OTA, which places the transmission zero near 340 Hz and brings the passband gain close to 0 dB. Every divider unit has an anti-parallel pair of cut-off pseudo-resistors across it, which holds the bulk nodes at the inputs' common mode without changing the divider's weights. The pair has triode degeneration and self-cascode mirrors, and a differential-difference-pair CMFB holds each OTA's output common mode at vcm.

```
 inp,inn --1 MOhm--+----------------+-------------------+
                   | +in            | +in               | -in
                   v                v                   v
               +------+   v1    +------+   vL       +------+   v3
               | ota1 |---+---->| ota2 |---+------->| ota3 |---+----> outp,outn (2 pF)
               +------+   |     +------+   |        +------+   |
                 ^  ^     C1      ^        CL         ^        C3
                 |  +-- -v1       +-- -v3             +-- -v3
                 +----- -vL <-------------- vL
                          C2 from v1 to v3, on each side

 iref 20 nA PTAT --> bias (5-bit DAC, trim[4:0]) --> ib1, ib2, ib3
 vdd, vss --> midrail (pfet_01v8_lvt diodes) --> vcm, reference of each CMFB loop
```

The bias cell scales the PTAT reference by Iref (0.7 + 0.6 code/31) and gives ota1 1.26 times that current, ota2 1.03 times ota1's and ota3 0.4996 times ota1's. In weak inversion each OTA's gm follows its current, and so does the cutoff. The mid-rail is a stack of two equal diode-connected pfet_01v8_lvt devices in wells of their own.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 0.55 V to 0.65 V |
| inp, inn | input | differential input, common mode vdd/2 from the front end |
| outp, outn | output | differential output, common mode held at vcm, for up to 2 pF on each side |
| iref | input | reference current, 20 nA at 27 C, proportional to absolute temperature, sunk by the macro |
| trim4 to trim0 | input | static trim code at vdd or vss levels, 16 is mid code |
| vcm | output | mid-rail, for monitoring; no load beyond a probe |

## Operating conditions

| condition | value |
| --- | --- |
| supply | 0.55 V to 0.65 V |
| temperature | 0 C to 70 C |
| process corners judged | tt (0.6 V, 27 C), ss_cold (ss, 0.55 V, 0 C, high passives), ff_hot (ff, 0.65 V, 70 C, low passives) |
| reference | 20 nA at 27 C, PTAT, from a source of its own (a 1.8 V supply on the benches) |
| source | 1 MOhm in each input lead, common mode vdd/2 |
| load | 2 pF on each output |
| signal | 500 mVpp differential at the output at 10 Hz for THD below 1 % at the corners without mismatch; with mismatch, THD at 0.55 V and 70 C exceeds 1 % on most samples |

## Characteristics

Every figure below comes from `signoff run signoff/yamfilt.toml` on commit 48a1b2e unless it names another run. Sections that name the sign-off run on 2f27ccf take their figures from it; every row of the table but noise, noise_stretch and range_stretch reads the same in both runs. The filter benches simulate the drawn OTA from its Magic extraction, with parallel fingers merged and every extracted capacitance kept, and the junctions of its drawn wells from cells/ota_wells.sp beside each OTA. That netlist leaves out the wiring's resistance, which Magic's extraction does not give; the wiring between the blocks is an estimate in cells/yamfilt.sp, the ladder capacitors are the kit's MIM model at the drawn sizes without a layout, and the bias cell and the mid-rail are schematics. Rows from those benches are tagged extracted, rows of the bias and mid-rail benches schematic, and model_fc compares the model with the extracted filter. signoff's own table calls all of them schematic, since two of the three cells have no layout. Every filter row except power is judged at the code that the corner's own trim pass selects (16 at tt, 18 at ss_cold, 14 at ff_hot), and power at mid code. Each cell gives the figure at that corner, or its range over the row's bias points (ib scale 0.35, 1 and 1.25 on the ota bench) or mismatch samples (fixed seeds at tt), and the worst margin is the least distance to a limit over all of them.

<!-- characteristics: generated by python3 doc/characteristics.py, do not edit by hand -->
| row | limit | tt | ss_cold | ff_hot | worst margin | from |
| --- | --- | --- | --- | --- | --- | --- |
| passband_low | at least -1.5 dB | -0.2091 | -0.1902 | -1.135 | 0.365 | extracted |
| passband_high | at most 0.5 dB | 1.118 | 1.478 | -0.5183 | -0.978 (missed) | extracted |
| passband_low_mismatch (10 samples) | at least -1.5 dB | -0.3218 to -0.1716 |  |  | 1.18 | extracted |
| passband_high_mismatch (10 samples) | at most 0.5 dB | 0.6061 to 1.681 |  |  | -1.18 (missed) | extracted |
| stopband | at least 30 dB | 35.35 | 36.25 | 33.99 | 3.99 | extracted |
| noise | at most 250 uV | 181.9 | 166.4 | 178.8 | 68.1 | extracted |
| noise_stretch (stretch) | at most 180 uV | 181.9 |  |  | -1.93 (missed) | extracted |
| thd | at most 1 % | 0.1073 | 0.1796 | 0.2828 | 0.717 | extracted |
| thd_hot_low_supply | at most 1 % |  |  | 0.9023 | 0.0977 | extracted |
| range_stretch (stretch) | at least 60 dB | 62.57 |  |  | 2.57 | extracted |
| cmfb_pm_1 | at least 45 deg | 110.4 | 110.4 | 113.8 | 65.4 | extracted |
| cmfb_pm_2 | at least 45 deg | 76.08 | 75.49 | 78.48 | 30.5 | extracted |
| cmfb_pm_3 | at least 45 deg | 116.9 | 117.4 | 118 | 71.9 | extracted |
| startup_cm | -20 to 20 mV | -1.928 | -10.52 | 8.474 | 9.48 | extracted |
| startup_cm_mismatch (10 samples) | -20 to 20 mV | -16.34 to 8.84 |  |  | 3.66 | extracted |
| power | at most 0.45 uW | 0.3488 |  |  | 0.101 | extracted |
| cutoff_trimmed_low | at least 142.5 Hz | 138.3 | 137.9 | 139.2 | -4.62 (missed) | extracted |
| cutoff_trimmed_high | at most 157.5 Hz | 160.2 | 158.8 | 161.8 | -4.34 (missed) | extracted |
| cutoff_trimmed_mismatch_low (20 samples) | at least 142.5 Hz | 136.4 to 138.6 |  |  | -6.11 (missed) | extracted |
| cutoff_trimmed_mismatch_high (20 samples) | at most 157.5 Hz | 158.1 to 161.5 |  |  | -4 (missed) | extracted |
| function_gain_tt | -1.5 to 0.5 dB | -0.1478 |  |  | 0.648 | extracted |
| function_rejection_tt | at least 30 dB | 35.26 |  |  | 5.26 | extracted |
| function_gain | -1.5 to 0.5 dB | -0.1478 | -0.1646 | -1.121 | 0.379 | extracted |
| function_rejection | at least 30 dB | 35.26 | 36.07 | 33.95 | 3.95 | extracted |
| model_fc | -3 to 3 % | 0.1741 | 0.6419 | -0.4996 | 2.36 | model against extracted |
| divider_dc_gain | 0.75 to 1.05 | 1.026 to 1.051 | 0.8271 to 0.9767 | 1.001 to 1.001 | -0.00143 (missed) | extracted |
| junction_share | at most 0.333 | 0.009163 to 0.03264 | 0.0793 to 0.256 | 0.001458 to 0.004901 | 0.077 | extracted |
| source_well_bias | at most 100 mV | -7.737 to 37.28 | 59.88 to 97.44 | -89.15 to -39.7 | 2.56 | extracted |
| divider_flat | at least 0.97 | 1.009 to 1.018 | 1.001 to 1.001 | 1.001 to 1.001 | 0.0306 | extracted |
| divider_shelf | 0.98 to 1.02 | 0.998 to 0.9981 | 1 to 1 | 0.953 to 0.9557 | -0.027 (missed) | extracted |
| divider_lag | -1 to 1 deg | 0.1069 to 0.204 | -0.01004 to 0.007265 | -0.9445 to -0.8929 | 0.0555 | extracted |
| ota_dc_gain | at least 40 dB | 42.62 to 42.69 | 41.82 to 41.95 | 43.15 to 43.53 | 1.82 | extracted |
| saturation_margin | at least 0 mV | 11.29 to 12.5 | 3.755 to 5.432 | 8.007 to 9.991 | 3.76 | extracted |
| bulk_offset | -10 to 10 mV | -0.6635 to 0.2916 | 2.932 to 9.49 | -1.889 to -1.731 | 0.51 | extracted |
| bulk_junction | at most 1 pF | 0.05688 | 0.09304 | 0.01996 | 0.907 | extracted |
| port_junction | at most 0.5 pF | 0.02228 | 0.0321 | 0.01262 | 0.468 | extracted |
| gate_loop_step | at most 23 % | 0 to 0 | 0 to 0 | 0 to 0.02512 | 23 | extracted |
| gate_loop_margin | at least 45 deg | 78.91 to 79.69 | 78.9 to 79.56 | 79.62 to 80.19 | 33.9 | extracted |
| midrail_error | -10 to 10 mV | 0.0059 | 0.1505 | -0.0254 | 9.85 | extracted |
| bias_drift | -1 to 1 % | 0.0002185 | -0.4023 | 0.07209 | 0.598 | schematic |
| bias_drift_ib2 | -1 to 1 % | 0.0002244 | -0.4577 | 0.07347 | 0.542 | schematic |
| bias_drift_ib3 | -1 to 1 % | -0.0003708 | 0.4149 | -0.07149 | 0.585 | schematic |
| dac_law | -1 to 1 % | -0.161 | -0.5377 | -0.2193 | 0.462 | schematic |
| bias_ratio_ib2 | 1.025 to 1.035 | 1.03 | 1.03 | 1.03 | 0.0047 | schematic |
| bias_ratio_ib3 | 0.496 to 0.504 | 0.4999 | 0.5031 | 0.4995 | 0.000861 | schematic |
| dac_switch_drop | at most 10 mV |  | 3.29 |  | 6.71 | schematic |
| dac_switch_leakage | at most 0.25 LSB |  |  | 0.05367 | 0.196 | schematic |
| bias_headroom | at least 4 UT | 9.362 | 4.069 | 11.4 | 0.0692 | schematic |
| bias_startup | -0.5 to 0.5 % | 0.0001574 | -0.0002168 | -6.887e-05 | 0.5 | schematic |
| bias_step | at most 30 % | 24.82 | 17.83 | 18.51 | 5.18 | schematic |
| bias_supply | at most 60 nA | 32.39 |  |  | 27.6 | schematic |
| midrail_alone | -10 to 10 mV | 0.05151 | 0.08795 | 0.2108 | 9.79 | schematic |
| midrail_alone_mismatch (10 samples) | -10 to 10 mV | -0.6741 to 0.7265 |  |  | 9.27 | schematic |
| midrail_settle | -10 to 10 mV | 0.0515 | 0.0879 | 0.2108 | 9.79 | schematic |
<!-- end of characteristics -->

The drawn OTA's own configuration, signoff/ota.toml, passes DRC, LVS, extraction and its planted layout fault (SIGNOFF PASS in `make signoff` on 2f27ccf). Two planted circuit faults are caught in the yamfilt configuration: the ib3 output device at a stale width fails bias_ratio_ib3, and the ib2 output mirror with one of its two units missing, which halves ota2's transconductance, fails bias_ratio_ib2 at every corner.

Eight rows of the specification and the project are missed, and the stretch goal noise_stretch; the section on open rows gives their causes.

## Cutoff trim

The cutoff is trimmed once, in production, at 27 C and 0.6 V. The procedure (yamfilt/trim.py) measures the -3 dB cutoff fc at mid code 16, relative to the gain at 10 Hz, and sets

    code = round(31/0.6 ((0.7 + 0.6 x 16/31) 150 Hz / fc - 0.7)), clamped to 0 to 31.

One LSB moves the bias currents, and with them the cutoff, by 1.94 % of Iref. The code is then held over supply and temperature.

After power-up the bulk nodes settle through the pseudo-resistors long after the output common mode, slowest when cold, and the cutoff reads low until they have settled. fc is measured for the trim only after that.

The trim bench measures the cutoff at mid code and at the chosen code at 0.55 V and 0.65 V, each at 0 C and 70 C, and at 0.6 V, 27 C (extracted, sign-off run on 2f27ccf):

| corner | fc at mid code, 0.6 V, 27 C | code | code from the model | trimmed cutoff over supply and temperature |
| --- | --- | --- | --- | --- |
| tt | 150.5 Hz | 16 | 16 | 138.3 Hz to 160.2 Hz |
| ss_cold | 145.0 Hz | 18 | 18 | 137.9 Hz to 158.8 Hz |
| ff_hot | 156.7 Hz | 14 | 14 | 139.2 Hz to 161.8 Hz |

Over the 20 mismatch seeds at tt the codes are 15 (2 seeds), 16 (12) and 17 (6), and the trimmed cutoff spans 136.4 Hz to 161.5 Hz. The trim itself is accurate to within 0.6 % at 27 C and 0.6 V at every corner. What the window misses is drift at a fixed code: the cutoff falls about 5 % from 0.55 V to 0.65 V and rises about 10 % from 0 C to 70 C, because the OTA's gate loop moves the pair's gate-to-well voltage, which sets gm/I. At tt it reads 145.2 Hz at 0.55 V, 0 C, 160.2 Hz at 0.55 V, 70 C, 138.3 Hz at 0.65 V, 0 C and 155.9 Hz at 0.65 V, 70 C.

The trim yield from the model (`make yield`, doc/yield.txt) draws 500 parts with the spread of each OTA pair's gm, each divider input's gain and each ladder capacitor taken from 20 mismatch samples of the model bench at tt, trims each part by the procedure above on the model, and holds its cutoff to 142.5 Hz to 157.5 Hz at the five supply and temperature points. Before trim the draws' cutoff at mid code is 0.43 % above 150 Hz on average with a spread of 1.70 % (one sigma), and trim codes 13 to 19 are chosen, most often 16. After trim no draw holds the window: the worst error of the median draw over the five points is 8.2 % and of the worst draw 9.0 %, and the trimmed cutoffs span 136.4 Hz to 163.2 Hz (model, `make yield` on 012148e). The yield is 0 %, set by the drift over supply and temperature that the trim bench shows, not by mismatch. The spread of each OTA pair's gm is 2.2 % to 2.4 % (one sigma), of the divider gains 0.02 % to 0.04 % and of the ladder capacitors 0.013 % at most.

## Model

The model (yamfilt/model.py) rebuilds the ladder from block simulations at the corner. benches/blocks.sp simulates each OTA alone, beside its wells, at its current from the bias cell and with the mid-rail on its vcm pin, with its inputs and outputs held at vdd/2, and sweeps from 1 uHz to 2 kHz the transconductance of each input, the output admittance, the input admittance matrix through the divider and the ports, each input's gain onto the bulk nodes and the short-circuit output noise. The same deck measures the ladder capacitors at the corner's passives. The node equations of yamfilt/ladder.py, the ones that the synthesis solves, are then solved with these figures in place of ideal gm and gout, with the wire loads of cells/yamfilt.sp, the 1 MOhm sources and the 2 pF loads. The output noise is each OTA's noise current through the ladder's transimpedance plus the source resistors' thermal noise. The wiring is read from cells/yamfilt.sp, so the model follows the netlist that the transistors run.

The model bench, `python3 -m yamfilt.model`, runs the whole filter's ac at mid code at 0.6 V, 27 C and at the corner's own supply and temperature, takes the code that this trim pass selects, as every filter bench does, and runs the filter at that code at the corner. model_fc is the model's cutoff at that code against the filter's, and the two are also compared at mid code. The bench then trims on the model and prints the model's figures at its own code (model, sign-off run on 2f27ccf):

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| fc at the trimmed code, model | 150.72 Hz | 145.08 Hz | 155.47 Hz |
| fc at the trimmed code, extracted filter | 150.46 Hz | 144.16 Hz | 156.25 Hz |
| model_fc (within 3 %) | +0.17 % | +0.64 % | -0.50 % |
| fc at mid code, model (extracted) | 150.72 Hz (150.46 Hz) | 139.99 Hz (139.11 Hz) | 161.61 Hz (162.37 Hz) |
| trim code, model (extracted) | 16 (16) | 18 (18) | 14 (14) |
| lowest gain 1 Hz to 100 Hz, model (extracted) | -0.21 dB (-0.21 dB) | -0.19 dB (-0.19 dB) | -1.11 dB (-1.14 dB) |
| highest gain 1 Hz to 100 Hz, model (extracted) | 1.11 dB (1.12 dB) | 1.49 dB (1.48 dB) | -0.53 dB (-0.52 dB) |
| 10 Hz gain less 450 Hz gain, model (extracted) | 35.3 dB (35.3 dB) | 36.4 dB (36.2 dB) | 34.0 dB (34.0 dB) |
| output noise 1 Hz to 150 Hz, model (extracted, sign-off run on 48a1b2e) | 182.0 uV (181.9 uV) | 167.2 uV (166.4 uV) | 178.8 uV (178.8 uV) |
| gain at 1 uHz, model | -0.14 dB | -0.17 dB | -1.11 dB |
| corner of a divider unit's pseudo-resistor, model | 0.85 Hz | 0.045 Hz | 76 Hz |

The last row is the divider's corner at 70 C that the specification asks about. At ff_hot each unit's pseudo-resistor passes its current at 76 Hz, well inside the band. The divider keeps its weights, because every unit has its own pseudo-resistor, but the bulk node's capacitance to vss has no conductance to match, so the divider's gain at 150 Hz is 4.5 % below its gain at 10 Hz there (divider_shelf), which the model carries through the measured transconductance.

The block decks draw their own mismatch, which cannot be the whole filter's draw of the same seed, so the model is compared with the transistors at the corners only. Over the 20 samples of `make yield` the model's mid-code cutoff spans 145.9 Hz to 159.2 Hz against the filter's 146.0 Hz to 153.1 Hz. The three decks of a sample differ only in the bias output that the OTA sits on, so they draw the same mismatch for it, and the three OTAs move together in the model: in each of the first four samples their pairs' gm ratios to the nominal agree within 1.2 %. The yield draws each OTA's figures independently for that reason.

## Frequency response

![response before and after trim](response.png)

The trim bench's ac runs at each corner's own supply and temperature, at mid code (dashed) and at the trimmed code (solid), against the elliptic target, on the right near the band edge (extracted, sign-off run on 2f27ccf). The passband peaks by 1.1 dB to 1.5 dB near 120 Hz at tt and ss_cold, because each OTA's gm lags by about 3 degrees at 150 Hz, which the ladder synthesis does not carry. At ff_hot the whole passband sits about 1.1 dB low, down to DC. In the model, the conductance that the OTAs' inputs put on the ladder nodes at 70 C (pseudo-resistors and well junctions) accounts for 1.0 dB of it: without it the model's gain at 10 Hz is -0.11 dB instead of -1.11 dB. The notch of the target near 340 Hz fills to about -36 dB for the same phase.

## Noise and distortion

![output noise density](noise.png)

![THD against output swing](thd.png)

The noise bench's output spectrum at tt at code 16 (extracted) lies on the model's (model from the blocks at tt), both from the sign-off run on 48a1b2e. Flicker noise of the input pairs dominates below 50 Hz, and the integrated noise from 1 Hz to 150 Hz is 181.9 uV on the transistors and 182.0 uV on the model at tt, against 250 uV, so the 180 uV stretch goal is missed by 1.9 uV; the transistors give 166.4 uV at ss_cold and 178.8 uV at ff_hot.

THD at 10 Hz is 0.11 % at tt, 0.18 % at ss_cold and 0.28 % at ff_hot at 500 mVpp differential, and 0.90 % at ff_hot with a 0.55 V supply, where the output stage has the least headroom (thd and range benches, extracted, sign-off run on 2f27ccf). At tt THD reaches 1 % near 690 mVpp, and the dynamic range at 1 % THD over the noise integrated from 1 Hz to 150 Hz is 62.6 dB (range bench, extracted, sign-off run on 48a1b2e). With mismatch, THD at 0.55 V and 70 C exceeds 1 % on most samples, because a sample's differential and common-mode offsets take one output toward vdd, where the output stage has the least headroom at 0.55 V; the THD rows are judged at the corners without mismatch.

## ECG with a 300 Hz interferer

![synthetic ECG through the model](ecg.png)

A synthetic ECG, five beats at 72 beats a minute made of Gaussian P, Q, R, S and T waves with a QRS of 1.21 mV peak to peak, carries a 3 mV, 300 Hz sine, and the model of tt at its trimmed code 16 filters both (`make ecg` on 012148e, model, doc/ecg.txt). The interferer leaves the output at 94.6 uV, a suppression of 30.0 dB, since 300 Hz lies at the ladder's stopband edge below the notch. The QRS comes out at 1.19 mV, 2.0 % below its input amplitude (measured on the ECG alone, the model being linear). The lower plot shows one QRS, delayed by about 2 ms, with the residue of the interferer on it.

## Layout and area

![drawn ota](ota_layout.png)

One OTA with its CMFB and summing divider is drawn by layout/ota.py (klayout.db), 383.5 um by 479.1 um, or 0.184 mm2, with the bulk-driven pair common-centroid in separate n-wells with dummies and one compact n-well for each well net. The filter uses three of them, 0.551 mm2. The ladder capacitors are not drawn. At the kit's 2 fF/um2 they take about 0.158 mm2 (316.6 pF of MIM: C1/2, CL/2 and C3/2 across their nodes and C2 once on each side), so the macro comes to about 0.72 mm2 before the bias cell, the mid-rail and the wiring. Area is reported and not bound.

## Open rows

These rows are missed on the extracted filter, each after three recorded attempts (doc/failures.rst), and stand in signoff/pending with their best figures:

| row | best figure | cause |
| --- | --- | --- |
| passband_high, and over mismatch | +1.12 dB at tt, +1.48 dB at ss_cold, up to +1.68 dB over 10 mismatch samples at tt, 0.6 V, 27 C, and higher at 0.65 V, 0 C | the OTAs' excess phase peaks the passband near 120 Hz |
| cutoff_trimmed_low and high, and over mismatch | 137.9 Hz to 161.8 Hz over the corners, 136.4 Hz to 161.5 Hz over mismatch | drift of gm/I with supply and temperature at a fixed code |
| divider_dc_gain | 1.051 at tt with ib scale 0.35 (at most 1.05) | the bulk nodes' capacitance to vss at 10 Hz |
| divider_shelf | 0.953 at ff_hot (at least 0.98) | the pseudo-resistors' corner of 76 Hz at 70 C |

The stretch goal noise_stretch is missed at tt (see Noise and distortion). No attempt has been made on it; it gates nothing and stands in signoff/pending.

At the mixed process corners the OTA leaves its range. At sf, 0.55 V, 0 C the gate loop leaves the pair's gate at 27 mV and the filter has no operating point, and at fs the trimmed cutoff spans 139.4 Hz to 172.7 Hz (crossings in doc/design_review.rst). Both are listed in signoff/pending, as are the OTA's headroom at ff_hot below ib scale 1 and its range above ib scale 1.25.
