# Crossings

Written by scripts/crossings_table.py from the runs of `make crossings`. Rerun both to renew it.

megring_core is simulated from its extraction in every run. signoff labels the runs schematic because
megring_bias and megring_vi are not drawn. Mismatch samples are listed with their bench's own figures.

| Crossing | Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|---|
| ss_hot_low | linearity | ss_hot_low | 0.01224 | % of span | schematic |
| ss_hot_low | margin_cascode_n | ss_hot_low | 0.05355 | V | schematic |
| ss_hot_low | margin_cascode_n_low | ss_hot_low temp=0 vdd=1.08 | 0.147 | V | schematic |
| ss_hot_low | margin_cascode_n_low | ss_hot_low temp=100 vdd=1.08 | 0.05355 | V | schematic |
| ss_hot_low | margin_cascode_p | ss_hot_low | 0.05452 | V | schematic |
| ss_hot_low | margin_cascode_p_low | ss_hot_low temp=0 vdd=1.08 | 0.1478 | V | schematic |
| ss_hot_low | margin_cascode_p_low | ss_hot_low temp=100 vdd=1.08 | 0.05452 | V | schematic |
| ss_hot_low | margin_if_n | ss_hot_low | 0.06032 | V | schematic |
| ss_hot_low | margin_if_n_low | ss_hot_low temp=0 vdd=1.08 | 0.0608 | V | schematic |
| ss_hot_low | margin_if_n_low | ss_hot_low temp=100 vdd=1.08 | 0.06032 | V | schematic |
| ss_hot_low | margin_if_p | ss_hot_low | 0.06058 | V | schematic |
| ss_hot_low | margin_if_p_low | ss_hot_low temp=0 vdd=1.08 | 0.06101 | V | schematic |
| ss_hot_low | margin_if_p_low | ss_hot_low temp=100 vdd=1.08 | 0.06058 | V | schematic |
| ss_hot_low | margin_pair | ss_hot_low | 4.114 | Ut | schematic |
| ss_hot_low | margin_tail | ss_hot_low | 0.05637 | V | schematic |
| ss_hot_low | margin_tail_low | ss_hot_low temp=0 vdd=1.08 | 0.05836 | V | schematic |
| ss_hot_low | margin_tail_low | ss_hot_low temp=100 vdd=1.08 | 0.05637 | V | schematic |
| ss_hot_low | reset_edges | ss_hot_low | 0 | edges | schematic |
| ss_hot_low | startup | ss_hot_low | 0.06465 | us | schematic |
| ss_hot_low | tuning_gain | ss_hot_low | 95.5 | MHz/V | schematic |
| ff_hot_low | linearity | ff_hot_low | 0.02377 | % of span | schematic |
| ff_hot_low | margin_cascode_n | ff_hot_low | 0.1564 | V | schematic |
| ff_hot_low | margin_cascode_n_low | ff_hot_low temp=0 vdd=1.08 | 0.2475 | V | schematic |
| ff_hot_low | margin_cascode_n_low | ff_hot_low temp=100 vdd=1.08 | 0.1564 | V | schematic |
| ff_hot_low | margin_cascode_p | ff_hot_low | 0.1573 | V | schematic |
| ff_hot_low | margin_cascode_p_low | ff_hot_low temp=0 vdd=1.08 | 0.2482 | V | schematic |
| ff_hot_low | margin_cascode_p_low | ff_hot_low temp=100 vdd=1.08 | 0.1573 | V | schematic |
| ff_hot_low | margin_if_n | ff_hot_low | 0.05482 | V | schematic |
| ff_hot_low | margin_if_n_low | ff_hot_low temp=0 vdd=1.08 | 0.05637 | V | schematic |
| ff_hot_low | margin_if_n_low | ff_hot_low temp=100 vdd=1.08 | 0.05482 | V | schematic |
| ff_hot_low | margin_if_p | ff_hot_low | 0.05506 | V | schematic |
| ff_hot_low | margin_if_p_low | ff_hot_low temp=0 vdd=1.08 | 0.05658 | V | schematic |
| ff_hot_low | margin_if_p_low | ff_hot_low temp=100 vdd=1.08 | 0.05506 | V | schematic |
| ff_hot_low | margin_pair | ff_hot_low | 2.819 | Ut | schematic |
| ff_hot_low | margin_tail | ff_hot_low | 0.1345 | V | schematic |
| ff_hot_low | margin_tail_low | ff_hot_low temp=0 vdd=1.08 | 0.1359 | V | schematic |
| ff_hot_low | margin_tail_low | ff_hot_low temp=100 vdd=1.08 | 0.1345 | V | schematic |
| ff_hot_low | reset_edges | ff_hot_low | 0 | edges | schematic |
| ff_hot_low | startup | ff_hot_low | 0.07653 | us | schematic |
| ff_hot_low | tuning_gain | ff_hot_low | 149.3 | MHz/V | schematic |
| ss_cold_rbest | linearity | ss_cold_rbest | 0.02688 | % of span | schematic |
| ss_cold_rbest | margin_cascode_n | ss_cold_rbest | 0.1603 | V | schematic |
| ss_cold_rbest | margin_cascode_n_low | ss_cold_rbest temp=0 vdd=1.08 | 0.1603 | V | schematic |
| ss_cold_rbest | margin_cascode_n_low | ss_cold_rbest temp=100 vdd=1.08 | 0.0663 | V | schematic |
| ss_cold_rbest | margin_cascode_p | ss_cold_rbest | 0.1611 | V | schematic |
| ss_cold_rbest | margin_cascode_p_low | ss_cold_rbest temp=0 vdd=1.08 | 0.1611 | V | schematic |
| ss_cold_rbest | margin_cascode_p_low | ss_cold_rbest temp=100 vdd=1.08 | 0.06731 | V | schematic |
| ss_cold_rbest | margin_if_n | ss_cold_rbest | 0.05586 | V | schematic |
| ss_cold_rbest | margin_if_n_low | ss_cold_rbest temp=0 vdd=1.08 | 0.05586 | V | schematic |
| ss_cold_rbest | margin_if_n_low | ss_cold_rbest temp=100 vdd=1.08 | 0.0553 | V | schematic |
| ss_cold_rbest | margin_if_p | ss_cold_rbest | 0.05608 | V | schematic |
| ss_cold_rbest | margin_if_p_low | ss_cold_rbest temp=0 vdd=1.08 | 0.05608 | V | schematic |
| ss_cold_rbest | margin_if_p_low | ss_cold_rbest temp=100 vdd=1.08 | 0.05557 | V | schematic |
| ss_cold_rbest | margin_pair | ss_cold_rbest | 11.55 | Ut | schematic |
| ss_cold_rbest | margin_tail | ss_cold_rbest | 0.07722 | V | schematic |
| ss_cold_rbest | margin_tail_low | ss_cold_rbest temp=0 vdd=1.08 | 0.07722 | V | schematic |
| ss_cold_rbest | margin_tail_low | ss_cold_rbest temp=100 vdd=1.08 | 0.0758 | V | schematic |
| ss_cold_rbest | reset_edges | ss_cold_rbest | 0 | edges | schematic |
| ss_cold_rbest | startup | ss_cold_rbest | 0.08379 | us | schematic |
| ss_cold_rbest | tuning_gain | ss_cold_rbest | 133.8 | MHz/V | schematic |
| ff_hot_rworst | linearity | ff_hot_rworst | 0.01524 | % of span | schematic |
| ff_hot_rworst | margin_cascode_n | ff_hot_rworst | 0.3741 | V | schematic |
| ff_hot_rworst | margin_cascode_n_low | ff_hot_rworst temp=0 vdd=1.08 | 0.2342 | V | schematic |
| ff_hot_rworst | margin_cascode_n_low | ff_hot_rworst temp=100 vdd=1.08 | 0.1436 | V | schematic |
| ff_hot_rworst | margin_cascode_p | ff_hot_rworst | 0.3749 | V | schematic |
| ff_hot_rworst | margin_cascode_p_low | ff_hot_rworst temp=0 vdd=1.08 | 0.2349 | V | schematic |
| ff_hot_rworst | margin_cascode_p_low | ff_hot_rworst temp=100 vdd=1.08 | 0.1444 | V | schematic |
| ff_hot_rworst | margin_if_n | ff_hot_rworst | 0.06283 | V | schematic |
| ff_hot_rworst | margin_if_n_low | ff_hot_rworst temp=0 vdd=1.08 | 0.0614 | V | schematic |
| ff_hot_rworst | margin_if_n_low | ff_hot_rworst temp=100 vdd=1.08 | 0.05998 | V | schematic |
| ff_hot_rworst | margin_if_p | ff_hot_rworst | 0.06305 | V | schematic |
| ff_hot_rworst | margin_if_p_low | ff_hot_rworst temp=0 vdd=1.08 | 0.06159 | V | schematic |
| ff_hot_rworst | margin_if_p_low | ff_hot_rworst temp=100 vdd=1.08 | 0.06021 | V | schematic |
| ff_hot_rworst | margin_pair | ff_hot_rworst | 9.526 | Ut | schematic |
| ff_hot_rworst | margin_tail | ff_hot_rworst | 0.1194 | V | schematic |
| ff_hot_rworst | margin_tail_low | ff_hot_rworst temp=0 vdd=1.08 | 0.1171 | V | schematic |
| ff_hot_rworst | margin_tail_low | ff_hot_rworst temp=100 vdd=1.08 | 0.1151 | V | schematic |
| ff_hot_rworst | reset_edges | ff_hot_rworst | 0 | edges | schematic |
| ff_hot_rworst | startup | ff_hot_rworst | 0 | us | schematic |
| ff_hot_rworst | tuning_gain | ff_hot_rworst | 135.8 | MHz/V | schematic |
| sf_typical | linearity | sf_typical | 0.01427 | % of span | schematic |
| sf_typical | margin_cascode_n | sf_typical | 0.2648 | V | schematic |
| sf_typical | margin_cascode_n_low | sf_typical temp=0 vdd=1.08 | 0.174 | V | schematic |
| sf_typical | margin_cascode_n_low | sf_typical temp=100 vdd=1.08 | 0.08175 | V | schematic |
| sf_typical | margin_cascode_p | sf_typical | 0.2657 | V | schematic |
| sf_typical | margin_cascode_p_low | sf_typical temp=0 vdd=1.08 | 0.1748 | V | schematic |
| sf_typical | margin_cascode_p_low | sf_typical temp=100 vdd=1.08 | 0.08271 | V | schematic |
| sf_typical | margin_if_n | sf_typical | 0.05963 | V | schematic |
| sf_typical | margin_if_n_low | sf_typical temp=0 vdd=1.08 | 0.05832 | V | schematic |
| sf_typical | margin_if_n_low | sf_typical temp=100 vdd=1.08 | 0.05692 | V | schematic |
| sf_typical | margin_if_p | sf_typical | 0.05985 | V | schematic |
| sf_typical | margin_if_p_low | sf_typical temp=0 vdd=1.08 | 0.05853 | V | schematic |
| sf_typical | margin_if_p_low | sf_typical temp=100 vdd=1.08 | 0.05717 | V | schematic |
| sf_typical | margin_pair | sf_typical | 12.85 | Ut | schematic |
| sf_typical | margin_tail | sf_typical | 0.08401 | V | schematic |
| sf_typical | margin_tail_low | sf_typical temp=0 vdd=1.08 | 0.08263 | V | schematic |
| sf_typical | margin_tail_low | sf_typical temp=100 vdd=1.08 | 0.08096 | V | schematic |
| sf_typical | reset_edges | sf_typical | 0 | edges | schematic |
| sf_typical | startup | sf_typical | 0.03343 | us | schematic |
| sf_typical | tuning_gain | sf_typical | 145.2 | MHz/V | schematic |
| fs_typical | linearity | fs_typical | 0.008292 | % of span | schematic |
| fs_typical | margin_cascode_n | fs_typical | 0.3119 | V | schematic |
| fs_typical | margin_cascode_n_low | fs_typical temp=0 vdd=1.08 | 0.2211 | V | schematic |
| fs_typical | margin_cascode_n_low | fs_typical temp=100 vdd=1.08 | 0.1291 | V | schematic |
| fs_typical | margin_cascode_p | fs_typical | 0.3127 | V | schematic |
| fs_typical | margin_cascode_p_low | fs_typical temp=0 vdd=1.08 | 0.2219 | V | schematic |
| fs_typical | margin_cascode_p_low | fs_typical temp=100 vdd=1.08 | 0.13 | V | schematic |
| fs_typical | margin_if_n | fs_typical | 0.0608 | V | schematic |
| fs_typical | margin_if_n_low | fs_typical temp=0 vdd=1.08 | 0.0593 | V | schematic |
| fs_typical | margin_if_n_low | fs_typical temp=100 vdd=1.08 | 0.05871 | V | schematic |
| fs_typical | margin_if_p | fs_typical | 0.06101 | V | schematic |
| fs_typical | margin_if_p_low | fs_typical temp=0 vdd=1.08 | 0.0595 | V | schematic |
| fs_typical | margin_if_p_low | fs_typical temp=100 vdd=1.08 | 0.05895 | V | schematic |
| fs_typical | margin_pair | fs_typical | 11.68 | Ut | schematic |
| fs_typical | margin_tail | fs_typical | 0.1133 | V | schematic |
| fs_typical | margin_tail_low | fs_typical temp=0 vdd=1.08 | 0.1119 | V | schematic |
| fs_typical | margin_tail_low | fs_typical temp=100 vdd=1.08 | 0.1103 | V | schematic |
| fs_typical | reset_edges | fs_typical | 0 | edges | schematic |
| fs_typical | startup | fs_typical | 0.02831 | us | schematic |
| fs_typical | tuning_gain | fs_typical | 145.3 | MHz/V | schematic |
| tt_mismatch | linearity | tt | 0.01171 | % of span | schematic |
| tt_mismatch | tuning_gain | tt | 145.3 | MHz/V | schematic |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_1 | 144.4 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_1 | 0.01132 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_2 | 145.5 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_2 | 0.01057 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_3 | 145.8 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_3 | 0.0091 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_4 | 145.2 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_4 | 0.0102 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_5 | 145.3 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_5 | 0.01159 | | |

Rows missed at a crossing:

- ss_hot_low: differential tuning gain, within 30% of the typical 140 MHz/V (transistors) (at least 98, at most 182, worst 95.501 MHz/V, missed on the schematic)
- ss_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 4.1141 Ut, missed on the schematic)
- ff_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 2.8186 Ut, missed on the schematic)
