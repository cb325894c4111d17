# Bias and mid-rail blocks

The bias cell turns the bench reference into the three OTA bias currents through the 5-bit trim DAC, and the midrail cell gives the common-mode reference vcm. Every figure below is from a schematic simulation in ngspice of benches/bias.sp or benches/midrail.sp, run by the `signoff sim` command given with it from the project's root. Nothing in these cells is drawn or extracted.

## Bias

The output currents must follow the PTAT reference within 1 % over supply and temperature. In weak inversion a copy of a current depends on its drain voltage through drain-induced barrier lowering, and at ss, 0 C the ib pins sit only a few UT above vss, where the (1 - exp(-VDS/UT)) term of the copy and of its reference differ as soon as their drains do. The cell therefore holds every current-setting device at the drain voltage of the device that it copies, instead of relying on output resistance.

The reference current flows through an always-on switch into a bank of 31/0.6 LSB units (xref, xrefodd, xrefsw). The fixed branch of 0.7 Iref and the five binary bits are banks of the same unit, each reaching the summing node s through a switch driven from its trim pin, and every switch is 1 um wide for each unit it carries. Every DAC transistor is the same 7/2 um nfet_01v8, because the kit's narrow-width terms make single devices of different widths disagree in a way that changes between process corners. Idac, the sum, is Iref (0.7 + 0.6 code/31).

The summing load at s is a copy of the ib load of the OTA, four self-cascode units of pfet_01v8_lvt (57.6/8 um over 19.2/8 um). It carries Idac, and ib1 is 1.26 Idac, so s sits about n UT ln 1.26 (8 mV at 27 C) above the voltage of the ib pins; the drift rows below include that difference. Two more units of the same load copy Idac/2 into node m, where the output mirror xmirror sinks it. The outputs are copies of xmirror: two 63 um devices for ib1 (1.26 Idac), two devices 1.03 times as wide for ib2, and one 62.7 um device for ib3.

Two feedback loops hold the drains:

| loop | compares | drives | holds |
| --- | --- | --- | --- |
| reference | iref with s | g1, gate of the reference and the DAC | the reference drain at the DAC drains |
| mirror | m with s | g2, gate of the output mirror | the mirror drain at the ib pins' level |

Each comparator is a tailless pair of pfet_01v8_lvt inputs with an nfet_01v8 mirror, so it works with its inputs anywhere from the pins' lowest level at ss, 0 C to near vdd. Its output is anchored by a weak diode (two 1/20 um devices in series) so that Newton iteration finds the operating point at every corner and code, and a thick-oxide kick device (nfet_g5v0d10v5) turns its output on when the loop's input rises with the output off, which removes the state in which the bias could rest with no current. Miller capacitors across the reference bank (xca) and the output mirror (xcc) set the loops' bandwidth. ib2 and ib3 reach their pins at other voltages than ib1. ib2 carries nearly ib1's current, so its pin sits close to ib1's, while ib3's smaller current puts its pin higher, which leaves ib3/ib1 0.6 % high at ss, 0 C (ib3_ratio below) and ib3's drift at +0.41 % there (drift3_pct).

The ratios come from the ladder synthesis: ib2/ib1 is 1.03 and ib3/ib1 is 0.4996 (0.538 before the ladder was synthesised again for the drawn wells). ib1 is 1.26 Idac, which puts the cutoff at mid code near 150 Hz at tt on the extracted OTA (150.5 Hz, sign-off run on 541709e, extracted OTA with its drawn wells); at 1.06 Idac (ota1 at the synthesis' g1 of 30 nS on the schematic OTA) the extracted OTA gave 126 Hz at mid code and trim codes of 25 to 28. Each is the width of its output devices against the 50 um mirror unit. The summing load and the copy units must be kept equal to the ib load of the OTA, because s replaces the ib pins' voltage for the mirror loop.

| port | direction | description |
| --- | --- | --- |
| iref | input | 20 nA PTAT reference, sunk by the cell; sits at the ib pins' level |
| trim4 .. trim0 | input | static code at vdd or vss level, 16 is mid code |
| ib1, ib2, ib3 | output, sink | 1.26, 1.298 and 0.627 Idac, drains of the output devices |
| vdd, vss | supply | 0.55 V to 0.65 V |

| device | type | W/L (um) | count | reason |
| --- | --- | --- | --- | --- |
| xref0..49, xrefodd | nfet_01v8 | 7/2, 11.67/2 | 50 + 1 | 31/0.6 LSB units, one unit width for every DAC device |
| xfix0..34, xfixodd | nfet_01v8 | 7/2, 8.17/2 | 35 + 1 | 0.7 Iref |
| xbitN_k | nfet_01v8 | 7/2 | 2^N | bit N |
| xrefsw, xfixsw, xsw0..4 | nfet_01v8_lvt | 1/20 a unit | 7 | 3.3 mV drop at ss, 0 C, 0.05 LSB of leakage at ff, 70 C |
| xsum0..3 | pfet_01v8_lvt | 57.6/8 over 19.2/8 | 4 | copy of the OTA ib load |
| xcopy0..1 | pfet_01v8_lvt | 57.6/8 over 19.2/8 | 2 | Idac/2 into the output mirror |
| xmirror | nfet_01v8 | 50/4 | 1 | output mirror unit, wide enough for small narrow-width terms |
| xout1_0..1 | nfet_01v8 | 63/4 | 2 | ib1 = 1.26 Idac |
| xout2_0..1 | nfet_01v8 | 64.9/4 | 2 | ib2/ib1 = 1.03 |
| xout3 | nfet_01v8 | 62.7/4 | 1 | ib3/ib1 = 0.4996 |
| xami, xadi | pfet_01v8_lvt | 1/12, 1.04/12 | 2 | reference comparator, xadi wider to cancel its anchor current |
| xcmi, xcdi | pfet_01v8_lvt | 2/12 | 2 | mirror comparator |
| xan1, xan2, xcn1, xcn2 | nfet_01v8 | 8/2 | 4 | comparator mirrors, strong enough that the inputs stay in control if the pins collapse |
| xad, xad2, xcd, xcd2 | nfet_01v8 | 1/20 | 4 | output anchors; 0.42 um wide devices of this length fail the model check at ss |
| xkicka, xkickc | nfet_g5v0d10v5 | 0.42/4 | 2 | start-up; the thick oxide keeps them nearly off in normal operation |
| xca, xcc | cap_mim_m3_1 | 30 x 30, 40 x 40 | 2 | Miller capacitors, 1.9 pF and 3.3 pF |

### Bench

benches/bias.sp feeds iref from a 1.8 V bench supply as 20 nA (T/300.15 K), drives each trim pin through 10 kOhm, and loads each ib pin with a copy of the OTA ib load and of the gates that the OTA mirrors from it, on a supply of their own. It prints, at the corner's supply and temperature:

| figure | meaning |
| --- | --- |
| supply_na | bias supply current at mid code, without the ib outputs |
| ib1_na, ib2_ratio, ib3_ratio | ib1 at mid code, ib2/ib1 and ib3/ib1 |
| switch_leak_lsb | current of the five open switches at code 0, in LSB |
| switch_drop_mv | largest drop across a closed switch at code 31 |
| headroom_ut | least drain voltage of a DAC unit, the output mirror or an ib pin at code 31, in UT |
| dac_error_pct | worst deviation of ib1 from 1.26 Iref (0.7 + 0.6 code/31) over codes 0, 1, 15, 16, 30 and 31 |
| drift_pct, drift2_pct, drift3_pct | worst over codes 0 to 31 of ibN at the corner over ibN at 0.6 V, 27 C, less the PTAT ratio |
| startup_error_pct | ib1 9.9 ms after the start of a 1 ms supply ramp from 0 V, against its operating point |
| step_overshoot_pct | overshoot of ib1 after a 1 % step of the reference at 10 ms |

The 0.6 V, 27 C points are set inside the deck by alterparam and reset, followed by option temp, in that order because reset restores the corner's temperature.

### Results

The bias bench of the sign-off run (`signoff run signoff/yamfilt.toml`) on commit 541709e, schematic, at tt, ss_cold and ff_hot (ib1 at 1.26 Idac, ib3 at 0.4996 ib1). At ss_cold the larger output currents leave the ib pins 4.1 UT at code 31 (4.4 UT at 1.06 Idac), and the DAC law and drift there grow from -0.23 % and -0.13 % to -0.54 % and -0.40 %:

| figure | tt (0.6 V, 27 C) | ss_cold (0.55 V, 0 C) | ff_hot (0.65 V, 70 C) |
| --- | --- | --- | --- |
| supply_na | 32.4 | 29.3 | 37.3 |
| ib1_na | 25.41 | 23.06 | 29.04 |
| ib2_ratio | 1.0301 | 1.0297 | 1.0300 |
| ib3_ratio | 0.4999 | 0.5031 | 0.4995 |
| switch_leak_lsb | 0.003 | 0.0003 | 0.054 |
| switch_drop_mv | 51.8 | 3.3 | 174 |
| headroom_ut | 9.4 | 4.1 | 11.4 |
| dac_error_pct | -0.16 | -0.54 | -0.22 |
| drift_pct | 0.000 | -0.40 | +0.07 |
| drift2_pct | 0.000 | -0.46 | +0.07 |
| drift3_pct | 0.000 | +0.41 | -0.07 |
| startup_error_pct | 0.000 | 0.000 | 0.000 |
| step_overshoot_pct | 24.8 | 17.8 | 18.5 |

The switches are in triode only at ss, 0 C, 0.55 V. Elsewhere the low pins leave them too little gate drive and they work as cascodes, which is why switch_drop_mv is large there; the reference switch has the same current density and drop, so the DAC stays matched. The drift at tt is zero by definition.

The crossings below were run before the output widths moved from the ratios 1.00, 1.03 and 0.422 to 1.06, 1.092 and 0.570 of Idac, then to 1.26, 1.298 and 0.674, and then to 1.26, 1.298 and 0.627; the loops and the DAC are the same. Crossings, from `signoff sim signoff/yamfilt.toml bias --corner ss_cold --at temp=70 --samples 0`, `... --corner ff_hot --at vdd=0.55 --at temp=0 ...`, `... --corner tt --at vdd=0.55,0.65 ...` and `... --corner ss_cold --at vdd=0.65 ...`:

| figure | ss, 0.55 V, 70 C | ff, 0.55 V, 0 C | tt, 0.55 V | tt, 0.65 V | ss, 0.65 V, 0 C |
| --- | --- | --- | --- | --- | --- |
| dac_error_pct | -0.10 | -0.09 | -0.10 | -0.09 | -0.09 |
| drift_pct | +0.07 | -0.02 | -0.01 | +0.00 | -0.01 |
| drift3_pct | +0.05 | +0.05 | +0.04 | -0.02 | -0.01 |
| headroom_ut | 7.0 | 8.6 | 7.7 | 11.0 | 8.5 |
| step_overshoot_pct | 22.9 | 23.4 | 24.4 | 23.6 | 22.2 |

## Mid-rail

The midrail cell is a stack of two equal diode-connected pfet_01v8_lvt devices from vdd to vss with vcm at the tap, each in its own n-well with its bulk on its source, so neither sees body effect and vcm sits at vdd/2 without trimming. Each OTA puts the wells of its gate-bias replica, its degeneration pair and its CMFB reference pair on vcm. Their p+ junctions inject current into vcm when forward-biased, most at 70 C. At ss, 70 C, the weakest case, this moves vcm by 6.9 mV on the midrail bench, against the 10 mV that the mid-rail rows allow.

| port | direction | description |
| --- | --- | --- |
| vcm | output | vdd/2, reference of each CMFB loop |
| vdd, vss | supply | 0.55 V to 0.65 V |

| device | type | W/L (um) | reason |
| --- | --- | --- | --- |
| xupper | pfet_01v8_lvt | 20/20 | holds the OTAs' well junctions at ss, 70 C |
| xlower | pfet_01v8_lvt | 20/20 | equal to xupper, 400 um2 for matching |

benches/midrail.sp loads vcm with the vcm wells of three OTAs as drawn (the ps2nw diodes of cells/ota_wells.sp, generated by layout/ota.py), the mid-rail's own lower well (a ps2nw diode of an estimated 500 um2 and 90 um, as in cells/yamfilt.sp), and with the p+ junctions of 3 x 714 fingers of 0.55/0.15 um pfet_01v8, channels off, 50 mV forward and then 50 mV reverse. vcm_error_mv is the larger of the two offsets of vcm from vdd/2. settle_error_mv is the same offset, with the junctions forward, 21 ms into a transient from 0 V with uic and a 1 ms supply ramp.

The midrail bench of the sign-off run (`signoff run signoff/yamfilt.toml`) on commit 541709e, schematic, with the OTAs' wells from the generated file:

| figure | tt (0.6 V, 27 C) | ss_cold (0.55 V, 0 C) | ff_hot (0.65 V, 70 C) |
| --- | --- | --- | --- |
| supply_na | 2.81 | 0.036 | 92.5 |
| vcm_error_mv | 0.05 | 0.09 | 0.21 |
| settle_error_mv | 0.05 | 0.09 | 0.21 |

Over the ten mismatch seeds at tt of the same run, vcm_error_mv spans -0.67 mV to +0.73 mV.

Crossings, with the same commands as for the bias, run before the OTA's wells were drawn compact (wells estimated as 2200 um2 and 1000 um):

| figure | ss, 0.55 V, 70 C | ff, 0.55 V, 0 C | tt, 0.55 V | tt, 0.65 V |
| --- | --- | --- | --- | --- |
| supply_na | 1.82 | 2.70 | 1.62 | 4.76 |
| vcm_error_mv | 5.65 | 0.00 | 0.07 | 0.03 |

## Limits of these results

The figures hold for the OTA ib load as it is copied into the bias cell and its bench. If the OTA's ib load changes, the summing load, the copy units and the bench load must change with it. The ib3 drift at ss, 0 C grows as exp(-V/UT) of the ib pins' voltage, and headroom_ut is set by the same pins. The junction estimate of the mid-rail bench assumes 50 mV of forward bias at every temperature. No noise, supply rejection or extracted layout is simulated, and mismatch of the bias is not run by any row.
