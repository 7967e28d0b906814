# Crossings

Written by scripts/crossings_table.py from the runs of `make crossings`. Rerun both to renew it.

megring_core is simulated from its extraction in every run. signoff labels the runs schematic because
megring_bias and megring_vi are not drawn. Mismatch samples are listed with their bench's own figures.

| Crossing | Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|---|
| ss_hot_low | linearity | ss_hot_low | 0.01939 | % of span | schematic |
| ss_hot_low | margin_cascode_n | ss_hot_low | -0.02007 | V | schematic |
| ss_hot_low | margin_cascode_p | ss_hot_low | -0.01885 | V | schematic |
| ss_hot_low | margin_if_n | ss_hot_low | 0.05793 | V | schematic |
| ss_hot_low | margin_if_p | ss_hot_low | 0.05831 | V | schematic |
| ss_hot_low | margin_pair | ss_hot_low | 2.938 | Ut | schematic |
| ss_hot_low | margin_tail | ss_hot_low | 0.07104 | V | schematic |
| ss_hot_low | reset_edges | ss_hot_low | 0 | edges | schematic |
| ss_hot_low | startup | ss_hot_low | 0.01671 | us | schematic |
| ss_hot_low | tuning_gain | ss_hot_low | 89.13 | MHz/V | schematic |
| ff_hot_low | linearity | ff_hot_low | 0.03477 | % of span | schematic |
| ff_hot_low | margin_cascode_n | ff_hot_low | 0.095 | V | schematic |
| ff_hot_low | margin_cascode_p | ff_hot_low | 0.09615 | V | schematic |
| ff_hot_low | margin_if_n | ff_hot_low | 0.05024 | V | schematic |
| ff_hot_low | margin_if_p | ff_hot_low | 0.05054 | V | schematic |
| ff_hot_low | margin_pair | ff_hot_low | 1.92 | Ut | schematic |
| ff_hot_low | margin_tail | ff_hot_low | 0.1463 | V | schematic |
| ff_hot_low | reset_edges | ff_hot_low | 0 | edges | schematic |
| ff_hot_low | startup | ff_hot_low | 0.06425 | us | schematic |
| ff_hot_low | tuning_gain | ff_hot_low | 138.6 | MHz/V | schematic |
| ss_cold_rbest | linearity | ss_cold_rbest | 0.02603 | % of span | schematic |
| ss_cold_rbest | margin_cascode_n | ss_cold_rbest | 0.09807 | V | schematic |
| ss_cold_rbest | margin_cascode_p | ss_cold_rbest | 0.0992 | V | schematic |
| ss_cold_rbest | margin_if_n | ss_cold_rbest | 0.05571 | V | schematic |
| ss_cold_rbest | margin_if_p | ss_cold_rbest | 0.05601 | V | schematic |
| ss_cold_rbest | margin_pair | ss_cold_rbest | 10.2 | Ut | schematic |
| ss_cold_rbest | margin_tail | ss_cold_rbest | 0.08904 | V | schematic |
| ss_cold_rbest | reset_edges | ss_cold_rbest | 0 | edges | schematic |
| ss_cold_rbest | startup | ss_cold_rbest | 0.04215 | us | schematic |
| ss_cold_rbest | tuning_gain | ss_cold_rbest | 124.4 | MHz/V | schematic |
| ff_hot_rworst | linearity | ff_hot_rworst | 0.0144 | % of span | schematic |
| ff_hot_rworst | margin_cascode_n | ff_hot_rworst | 0.2912 | V | schematic |
| ff_hot_rworst | margin_cascode_p | ff_hot_rworst | 0.2923 | V | schematic |
| ff_hot_rworst | margin_if_n | ff_hot_rworst | 0.06555 | V | schematic |
| ff_hot_rworst | margin_if_p | ff_hot_rworst | 0.06582 | V | schematic |
| ff_hot_rworst | margin_pair | ff_hot_rworst | 8.165 | Ut | schematic |
| ff_hot_rworst | margin_tail | ff_hot_rworst | 0.1341 | V | schematic |
| ff_hot_rworst | reset_edges | ff_hot_rworst | 0 | edges | schematic |
| ff_hot_rworst | startup | ff_hot_rworst | 0 | us | schematic |
| ff_hot_rworst | tuning_gain | ff_hot_rworst | 125.1 | MHz/V | schematic |
| sf_typical | linearity | sf_typical | 0.00876 | % of span | schematic |
| sf_typical | margin_cascode_n | sf_typical | 0.1916 | V | schematic |
| sf_typical | margin_cascode_p | sf_typical | 0.1928 | V | schematic |
| sf_typical | margin_if_n | sf_typical | 0.06222 | V | schematic |
| sf_typical | margin_if_p | sf_typical | 0.0625 | V | schematic |
| sf_typical | margin_pair | sf_typical | 11.35 | Ut | schematic |
| sf_typical | margin_tail | sf_typical | 0.09723 | V | schematic |
| sf_typical | reset_edges | sf_typical | 0 | edges | schematic |
| sf_typical | startup | sf_typical | 0 | us | schematic |
| sf_typical | tuning_gain | sf_typical | 134.1 | MHz/V | schematic |
| fs_typical | linearity | fs_typical | 0.006663 | % of span | schematic |
| fs_typical | margin_cascode_n | fs_typical | 0.2387 | V | schematic |
| fs_typical | margin_cascode_p | fs_typical | 0.2397 | V | schematic |
| fs_typical | margin_if_n | fs_typical | 0.06334 | V | schematic |
| fs_typical | margin_if_p | fs_typical | 0.06361 | V | schematic |
| fs_typical | margin_pair | fs_typical | 10.18 | Ut | schematic |
| fs_typical | margin_tail | fs_typical | 0.1266 | V | schematic |
| fs_typical | reset_edges | fs_typical | 0 | edges | schematic |
| fs_typical | startup | fs_typical | 0 | us | schematic |
| fs_typical | tuning_gain | fs_typical | 134.2 | MHz/V | schematic |
| tt_mismatch | linearity | tt | 0.007601 | % of span | schematic |
| tt_mismatch | tuning_gain | tt | 134.2 | MHz/V | schematic |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_1 | 133.9 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_1 | 0.006548 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_2 | 134 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_2 | 0.007724 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_3 | 134.1 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_3 | 0.01042 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_4 | 133.7 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_4 | 0.01246 | | |
| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_5 | 134.3 | | |
| tt_mismatch | tuning.linearity_pct | tt_sample_5 | 0.006601 | | |

Rows missed at a crossing:

- ss_hot_low: differential tuning gain, within 30% of the typical 140 MHz/V (transistors) (at least 98, at most 182, worst 89.133 MHz/V, missed on the schematic)
- ss_hot_low: mirror P cascode, Vds beyond its saturation edge, worst over vd = -0.1 to +0.1 V (transistors) (at least 0.05, worst -0.018845 V, missed on the schematic)
- ss_hot_low: mirror N cascode, Vds beyond its saturation edge, worst over vd = -0.1 to +0.1 V (transistors) (at least 0.05, worst -0.02007 V, missed on the schematic)
- ss_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 2.9385 Ut, missed on the schematic)
- ff_hot_low: vin-side pair at vin = 0.8 V, Vds beyond its saturation edge in units of kT/q at the corner (transistors) (at least 8, worst 1.9203 Ut, missed on the schematic)
