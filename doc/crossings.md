# Crossings

Written by scripts/crossings_table.py from the runs of `make crossings`. Rerun both to renew it.

megring_core is simulated from its extraction in every run. signoff labels the runs schematic because
megring_bias and megring_vi are not drawn. Mismatch samples are listed with their bench's own figures.
The tuning bench runs each of its levels from its own operating point, as in CI, and the model bench runs
at the two crossings at 1.08 V and 100 C.

| Crossing | Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|---|
| ss_hot_low | linearity | ss_hot_low | 0.04617 | % of span | schematic |
| ss_hot_low | margin_cascode_n | ss_hot_low | 0.05489 | V | schematic |
| ss_hot_low | margin_cascode_n_low | ss_hot_low temp=0 vdd=1.08 | 0.1469 | V | schematic |
| ss_hot_low | margin_cascode_n_low | ss_hot_low temp=100 vdd=1.08 | 0.05489 | V | schematic |
| ss_hot_low | margin_cascode_p | ss_hot_low | 0.05573 | V | schematic |
| ss_hot_low | margin_cascode_p_low | ss_hot_low temp=0 vdd=1.08 | 0.1476 | V | schematic |
| ss_hot_low | margin_cascode_p_low | ss_hot_low temp=100 vdd=1.08 | 0.05573 | V | schematic |
| ss_hot_low | margin_if_n | ss_hot_low | 0.06068 | V | schematic |
| ss_hot_low | margin_if_n_low | ss_hot_low temp=0 vdd=1.08 | 0.06112 | V | schematic |
| ss_hot_low | margin_if_n_low | ss_hot_low temp=100 vdd=1.08 | 0.06068 | V | schematic |
| ss_hot_low | margin_if_p | ss_hot_low | 0.06091 | V | schematic |
| ss_hot_low | margin_if_p_low | ss_hot_low temp=0 vdd=1.08 | 0.06131 | V | schematic |
| ss_hot_low | margin_if_p_low | ss_hot_low temp=100 vdd=1.08 | 0.06091 | V | schematic |
| ss_hot_low | margin_pair | ss_hot_low | 4.111 | Ut | schematic |
| ss_hot_low | margin_tail | ss_hot_low | 0.05501 | V | schematic |
| ss_hot_low | margin_tail_low | ss_hot_low temp=0 vdd=1.08 | 0.06923 | V | schematic |
| ss_hot_low | margin_tail_low | ss_hot_low temp=100 vdd=1.08 | 0.05501 | V | schematic |
| ss_hot_low | model_agreement | ss_hot_low | 0.06872 | % of full scale | schematic |
| ss_hot_low | reset_edges | ss_hot_low | 0 | edges | schematic |
| ss_hot_low | sndr | ss_hot_low | 58.24 | dB | schematic |
| ss_hot_low | sndr_hot_low | ss_hot_low | 58.24 | dB | schematic |
| ss_hot_low | sndr_margin | ss_hot_low | 58.24 | dB | schematic |
| ss_hot_low | sndr_typical | ss_hot_low | 58.24 | dB | schematic |
| ss_hot_low | startup | ss_hot_low | 0.2426 | us | schematic |
| ss_hot_low | tuning_gain | ss_hot_low | 95.52 | MHz/V | schematic |
| ff_hot_low | linearity | ff_hot_low | 0.05977 | % of span | schematic |
| ff_hot_low | margin_cascode_n | ff_hot_low | 0.1592 | V | schematic |
| ff_hot_low | margin_cascode_n_low | ff_hot_low temp=0 vdd=1.08 | 0.249 | V | schematic |
| ff_hot_low | margin_cascode_n_low | ff_hot_low temp=100 vdd=1.08 | 0.1592 | V | schematic |
| ff_hot_low | margin_cascode_p | ff_hot_low | 0.16 | V | schematic |
| ff_hot_low | margin_cascode_p_low | ff_hot_low temp=0 vdd=1.08 | 0.2497 | V | schematic |
| ff_hot_low | margin_cascode_p_low | ff_hot_low temp=100 vdd=1.08 | 0.16 | V | schematic |
| ff_hot_low | margin_if_n | ff_hot_low | 0.05486 | V | schematic |
| ff_hot_low | margin_if_n_low | ff_hot_low temp=0 vdd=1.08 | 0.05635 | V | schematic |
| ff_hot_low | margin_if_n_low | ff_hot_low temp=100 vdd=1.08 | 0.05486 | V | schematic |
| ff_hot_low | margin_if_p | ff_hot_low | 0.05506 | V | schematic |
| ff_hot_low | margin_if_p_low | ff_hot_low temp=0 vdd=1.08 | 0.05653 | V | schematic |
| ff_hot_low | margin_if_p_low | ff_hot_low temp=100 vdd=1.08 | 0.05506 | V | schematic |
| ff_hot_low | margin_pair | ff_hot_low | 2.829 | Ut | schematic |
| ff_hot_low | margin_tail | ff_hot_low | 0.1265 | V | schematic |
| ff_hot_low | margin_tail_low | ff_hot_low temp=0 vdd=1.08 | 0.14 | V | schematic |
| ff_hot_low | margin_tail_low | ff_hot_low temp=100 vdd=1.08 | 0.1265 | V | schematic |
| ff_hot_low | model_agreement | ff_hot_low | 0.09612 | % of full scale | schematic |
| ff_hot_low | reset_edges | ff_hot_low | 0 | edges | schematic |
| ff_hot_low | sndr | ff_hot_low | 59.38 | dB | schematic |
| ff_hot_low | sndr_hot_low | ff_hot_low | 59.38 | dB | schematic |
| ff_hot_low | sndr_margin | ff_hot_low | 59.38 | dB | schematic |
| ff_hot_low | sndr_typical | ff_hot_low | 59.38 | dB | schematic |
| ff_hot_low | startup | ff_hot_low | 0.1797 | us | schematic |
| ff_hot_low | tuning_gain | ff_hot_low | 149.5 | MHz/V | schematic |
| ss_cold_rbest | linearity | ss_cold_rbest | 0.06026 | % of span | schematic |
| ss_cold_rbest | margin_cascode_n | ss_cold_rbest | 0.1607 | V | schematic |
| ss_cold_rbest | margin_cascode_n_low | ss_cold_rbest temp=0 vdd=1.08 | 0.1607 | V | schematic |
| ss_cold_rbest | margin_cascode_n_low | ss_cold_rbest temp=100 vdd=1.08 | 0.0686 | V | schematic |
| ss_cold_rbest | margin_cascode_p | ss_cold_rbest | 0.1615 | V | schematic |
| ss_cold_rbest | margin_cascode_p_low | ss_cold_rbest temp=0 vdd=1.08 | 0.1615 | V | schematic |
| ss_cold_rbest | margin_cascode_p_low | ss_cold_rbest temp=100 vdd=1.08 | 0.06944 | V | schematic |
| ss_cold_rbest | margin_if_n | ss_cold_rbest | 0.05615 | V | schematic |
| ss_cold_rbest | margin_if_n_low | ss_cold_rbest temp=0 vdd=1.08 | 0.05615 | V | schematic |
| ss_cold_rbest | margin_if_n_low | ss_cold_rbest temp=100 vdd=1.08 | 0.05562 | V | schematic |
| ss_cold_rbest | margin_if_p | ss_cold_rbest | 0.05635 | V | schematic |
| ss_cold_rbest | margin_if_p_low | ss_cold_rbest temp=0 vdd=1.08 | 0.05635 | V | schematic |
| ss_cold_rbest | margin_if_p_low | ss_cold_rbest temp=100 vdd=1.08 | 0.05584 | V | schematic |
| ss_cold_rbest | margin_pair | ss_cold_rbest | 11.54 | Ut | schematic |
| ss_cold_rbest | margin_tail | ss_cold_rbest | 0.07873 | V | schematic |
| ss_cold_rbest | margin_tail_low | ss_cold_rbest temp=0 vdd=1.08 | 0.07873 | V | schematic |
| ss_cold_rbest | margin_tail_low | ss_cold_rbest temp=100 vdd=1.08 | 0.06493 | V | schematic |
| ss_cold_rbest | reset_edges | ss_cold_rbest | 0 | edges | schematic |
| ss_cold_rbest | startup | ss_cold_rbest | 0.1546 | us | schematic |
| ss_cold_rbest | tuning_gain | ss_cold_rbest | 133.5 | MHz/V | schematic |
| ff_hot_rworst | linearity | ff_hot_rworst | 0.02607 | % of span | schematic |
| ff_hot_rworst | margin_cascode_n | ff_hot_rworst | 0.3767 | V | schematic |
| ff_hot_rworst | margin_cascode_n_low | ff_hot_rworst temp=0 vdd=1.08 | 0.235 | V | schematic |
| ff_hot_rworst | margin_cascode_n_low | ff_hot_rworst temp=100 vdd=1.08 | 0.1453 | V | schematic |
| ff_hot_rworst | margin_cascode_p | ff_hot_rworst | 0.3774 | V | schematic |
| ff_hot_rworst | margin_cascode_p_low | ff_hot_rworst temp=0 vdd=1.08 | 0.2356 | V | schematic |
| ff_hot_rworst | margin_cascode_p_low | ff_hot_rworst temp=100 vdd=1.08 | 0.146 | V | schematic |
| ff_hot_rworst | margin_if_n | ff_hot_rworst | 0.06283 | V | schematic |
| ff_hot_rworst | margin_if_n_low | ff_hot_rworst temp=0 vdd=1.08 | 0.06144 | V | schematic |
| ff_hot_rworst | margin_if_n_low | ff_hot_rworst temp=100 vdd=1.08 | 0.06012 | V | schematic |
| ff_hot_rworst | margin_if_p | ff_hot_rworst | 0.06301 | V | schematic |
| ff_hot_rworst | margin_if_p_low | ff_hot_rworst temp=0 vdd=1.08 | 0.06161 | V | schematic |
| ff_hot_rworst | margin_if_p_low | ff_hot_rworst temp=100 vdd=1.08 | 0.06032 | V | schematic |
| ff_hot_rworst | margin_pair | ff_hot_rworst | 9.54 | Ut | schematic |
| ff_hot_rworst | margin_tail | ff_hot_rworst | 0.1209 | V | schematic |
| ff_hot_rworst | margin_tail_low | ff_hot_rworst temp=0 vdd=1.08 | 0.1306 | V | schematic |
| ff_hot_rworst | margin_tail_low | ff_hot_rworst temp=100 vdd=1.08 | 0.1166 | V | schematic |
| ff_hot_rworst | reset_edges | ff_hot_rworst | 0 | edges | schematic |
| ff_hot_rworst | startup | ff_hot_rworst | 0.1268 | us | schematic |
| ff_hot_rworst | tuning_gain | ff_hot_rworst | 135.2 | MHz/V | schematic |
| sf_typical | linearity | sf_typical | 0.03112 | % of span | schematic |
| sf_typical | margin_cascode_n | sf_typical | 0.2664 | V | schematic |
| sf_typical | margin_cascode_n_low | sf_typical temp=0 vdd=1.08 | 0.1745 | V | schematic |
| sf_typical | margin_cascode_n_low | sf_typical temp=100 vdd=1.08 | 0.08412 | V | schematic |
| sf_typical | margin_cascode_p | sf_typical | 0.2671 | V | schematic |
| sf_typical | margin_cascode_p_low | sf_typical temp=0 vdd=1.08 | 0.1752 | V | schematic |
| sf_typical | margin_cascode_p_low | sf_typical temp=100 vdd=1.08 | 0.08492 | V | schematic |
| sf_typical | margin_if_n | sf_typical | 0.05974 | V | schematic |
| sf_typical | margin_if_n_low | sf_typical temp=0 vdd=1.08 | 0.05853 | V | schematic |
| sf_typical | margin_if_n_low | sf_typical temp=100 vdd=1.08 | 0.05713 | V | schematic |
| sf_typical | margin_if_p | sf_typical | 0.05993 | V | schematic |
| sf_typical | margin_if_p_low | sf_typical temp=0 vdd=1.08 | 0.05872 | V | schematic |
| sf_typical | margin_if_p_low | sf_typical temp=100 vdd=1.08 | 0.05734 | V | schematic |
| sf_typical | margin_pair | sf_typical | 12.86 | Ut | schematic |
| sf_typical | margin_tail | sf_typical | 0.08784 | V | schematic |
| sf_typical | margin_tail_low | sf_typical temp=0 vdd=1.08 | 0.08946 | V | schematic |
| sf_typical | margin_tail_low | sf_typical temp=100 vdd=1.08 | 0.07559 | V | schematic |
| sf_typical | reset_edges | sf_typical | 0 | edges | schematic |
| sf_typical | startup | sf_typical | 0.136 | us | schematic |
| sf_typical | tuning_gain | sf_typical | 144.9 | MHz/V | schematic |
| fs_typical | linearity | fs_typical | 0.03237 | % of span | schematic |
| fs_typical | margin_cascode_n | fs_typical | 0.3135 | V | schematic |
| fs_typical | margin_cascode_n_low | fs_typical temp=0 vdd=1.08 | 0.2217 | V | schematic |
| fs_typical | margin_cascode_n_low | fs_typical temp=100 vdd=1.08 | 0.1312 | V | schematic |
| fs_typical | margin_cascode_p | fs_typical | 0.3142 | V | schematic |
| fs_typical | margin_cascode_p_low | fs_typical temp=0 vdd=1.08 | 0.2224 | V | schematic |
| fs_typical | margin_cascode_p_low | fs_typical temp=100 vdd=1.08 | 0.1319 | V | schematic |
| fs_typical | margin_if_n | fs_typical | 0.06083 | V | schematic |
| fs_typical | margin_if_n_low | fs_typical temp=0 vdd=1.08 | 0.05943 | V | schematic |
| fs_typical | margin_if_n_low | fs_typical temp=100 vdd=1.08 | 0.05888 | V | schematic |
| fs_typical | margin_if_p | fs_typical | 0.06101 | V | schematic |
| fs_typical | margin_if_p_low | fs_typical temp=0 vdd=1.08 | 0.05961 | V | schematic |
| fs_typical | margin_if_p_low | fs_typical temp=100 vdd=1.08 | 0.05908 | V | schematic |
| fs_typical | margin_pair | fs_typical | 11.69 | Ut | schematic |
| fs_typical | margin_tail | fs_typical | 0.1186 | V | schematic |
| fs_typical | margin_tail_low | fs_typical temp=0 vdd=1.08 | 0.1201 | V | schematic |
| fs_typical | margin_tail_low | fs_typical temp=100 vdd=1.08 | 0.1064 | V | schematic |
| fs_typical | reset_edges | fs_typical | 0 | edges | schematic |
| fs_typical | startup | fs_typical | 0.1222 | us | schematic |
| fs_typical | tuning_gain | fs_typical | 145 | MHz/V | schematic |
| tt_mismatch | linearity | tt | 0.0366 | % of span | schematic |
| tt_mismatch | tuning_gain | tt | 145 | MHz/V | schematic |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_1 | 144.1 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_1 | 0.037 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_2 | 145.1 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_2 | 0.03468 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_3 | 145.4 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_3 | 0.03395 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_4 | 144.8 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_4 | 0.03242 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_5 | 145 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_5 | 0.0345 | | |

Rows missed at a crossing:

- ss_hot_low: SNDR at the typical corner (model, stretch goal) (at least 64, worst 58.235 dB, missed on the schematic (stretch))
- ss_hot_low: differential tuning gain, within 30% of the typical 140 MHz/V (transistors) (at least 98, at most 182, worst 95.525 MHz/V, missed on the schematic)
- ss_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 4.1112 Ut, missed on the schematic)
- ss_hot_low: SNDR, -1 dBFS tone near 50 kHz, 390 kHz band, 2 dB over the specification (model fitted at the corner; noise terms are .noise estimates) (at least 60, worst 58.235 dB, missed on the schematic)
- ss_hot_low: widest band of vd over -0.1 to +0.1 V where either ring locks to a ratio of the clock (model with the pull fitted from transistor runs with package leads) (at most 0.1, worst  mV, not measured)
- ss_hot_low: SNDR as the sndr row, with the clock's pull fitted from transistor runs in the model's rings (model) (at least 58, worst  dB, not measured)
- ff_hot_low: SNDR at the typical corner (model, stretch goal) (at least 64, worst 59.377 dB, missed on the schematic (stretch))
- ff_hot_low: differential frequency deviation from a straight line over full scale (transistors, extracted core) (at most 0.05, worst 0.059772 % of span, missed on the schematic)
- ff_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 2.8285 Ut, missed on the schematic)
- ff_hot_low: SNDR, -1 dBFS tone near 50 kHz, 390 kHz band, 2 dB over the specification (model fitted at the corner; noise terms are .noise estimates) (at least 60, worst 59.377 dB, missed on the schematic)
- ff_hot_low: widest band of vd over -0.1 to +0.1 V where either ring locks to a ratio of the clock (model with the pull fitted from transistor runs with package leads) (at most 0.1, worst  mV, not measured)
- ff_hot_low: SNDR as the sndr row, with the clock's pull fitted from transistor runs in the model's rings (model) (at least 58, worst  dB, not measured)
- ss_cold_rbest: differential frequency deviation from a straight line over full scale (transistors, extracted core) (at most 0.05, worst 0.060262 % of span, missed on the schematic)
