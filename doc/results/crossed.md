# Block benches at the crossed corners

Made by `make crossed` (benches/crossed.toml), on the schematic. Rows of the specification at the crossings:

- row cco_center, met on the schematic: 1.42833 fs (at least 1, at most 1.6) at ff_low_supply_hot; 5 values from 1.2014 to 1.4283
- row loop_gain, met on the schematic: 0.617141 (at least 0.45, at most 1.1) at ss_fast_passives; 5 values from 0.61714 to 0.80546
- row sro_fl, met on the schematic: 0.110518 fs (at least 0.06) at ff_slow_passives; 5 values from 0.11052 to 0.12917
- row sro_fh, met on the schematic: 0.401793 fs (at most 0.47) at ff_low_supply_cold; 5 values from 0.34139 to 0.40179

The HD3 bench is not in this set. It simulates 5.25 us with the rings running, stops with a time step too small
at four of the five crossings at the default reltol, and did not finish within 30 minutes a crossing at
reltol = 1e-4 on a loaded machine. The input stage's rows at the crossings are covered by headroom and cco.

## headroom


ss_high_supply_cold:

| figure | value |
|---|---|
| v_vdd | 1.320000e+00 |
| v_ringp | 6.111823e-01 |
| v_inp | 4.008938e-01 |
| vdss_sink | 1.302609e-01 |
| vdss_input | 1.040708e-01 |
| vdss_cascode | 1.075195e-01 |
| vdss_tail | 1.635413e-01 |
| vdss_dac | 1.633058e-01 |
| vdss_dac_cascode | 9.997196e-02 |
| tail_current | 4.401558e-05 |
| ring_node_v | 0.611182 |
| input_node_v | 0.400894 |
| tail_ua | 44.0156 |
| sink_mv | 270.633 |
| input_cascode_mv | 106.218 |
| tail_cascode_mv | 367.582 |
| tail_mv | 19.6337 |
| dac_source_mv | 36.0072 |
| dac_cascode_mv | 202.551 |

ff_low_supply_cold:

| figure | value |
|---|---|
| v_vdd | 1.080000e+00 |
| v_ringp | 5.148876e-01 |
| v_inp | 3.155855e-01 |
| vdss_sink | 1.288721e-01 |
| vdss_input | 1.057607e-01 |
| vdss_cascode | 1.090296e-01 |
| vdss_tail | 1.618071e-01 |
| vdss_dac | 1.617654e-01 |
| vdss_dac_cascode | 1.017172e-01 |
| tail_current | 4.396893e-05 |
| ring_node_v | 0.514888 |
| input_node_v | 0.315586 |
| tail_ua | 43.9689 |
| sink_mv | 186.713 |
| input_cascode_mv | 93.5414 |
| tail_cascode_mv | 237.325 |
| tail_mv | 15.4941 |
| dac_source_mv | 31.7796 |
| dac_cascode_mv | 109.572 |

ff_low_supply_hot:

| figure | value |
|---|---|
| v_vdd | 1.080000e+00 |
| v_ringp | 4.719513e-01 |
| v_inp | 2.609615e-01 |
| vdss_sink | 1.895151e-01 |
| vdss_input | 1.506505e-01 |
| vdss_cascode | 1.530613e-01 |
| vdss_tail | 2.135372e-01 |
| vdss_dac | 2.134920e-01 |
| vdss_dac_cascode | 1.447084e-01 |
| tail_current | 4.439808e-05 |
| ring_node_v | 0.471951 |
| input_node_v | 0.260962 |
| tail_ua | 44.3981 |
| sink_mv | 71.4464 |
| input_cascode_mv | 60.3393 |
| tail_cascode_mv | 174.24 |
| tail_mv | 24.578 |
| dac_source_mv | 46.9655 |
| dac_cascode_mv | 47.9932 |

ss_fast_passives:

| figure | value |
|---|---|
| v_vdd | 1.080000e+00 |
| v_ringp | 6.113908e-01 |
| v_inp | 3.993814e-01 |
| vdss_sink | 1.301496e-01 |
| vdss_input | 1.040046e-01 |
| vdss_cascode | 1.086752e-01 |
| vdss_tail | 1.633193e-01 |
| vdss_dac | 1.631720e-01 |
| vdss_dac_cascode | 1.017168e-01 |
| tail_current | 4.387593e-05 |
| ring_node_v | 0.611391 |
| input_node_v | 0.399381 |
| tail_ua | 43.8759 |
| sink_mv | 269.232 |
| input_cascode_mv | 108.005 |
| tail_cascode_mv | 138.806 |
| tail_mv | 16.4397 |
| dac_source_mv | 31.1458 |
| dac_cascode_mv | -3.1622 |

ff_slow_passives:

| figure | value |
|---|---|
| v_vdd | 1.320000e+00 |
| v_ringp | 5.146985e-01 |
| v_inp | 3.161170e-01 |
| vdss_sink | 1.289562e-01 |
| vdss_input | 1.058004e-01 |
| vdss_cascode | 1.082253e-01 |
| vdss_tail | 1.620704e-01 |
| vdss_dac | 1.619348e-01 |
| vdss_dac_cascode | 1.008897e-01 |
| tail_current | 4.408158e-05 |
| ring_node_v | 0.514699 |
| input_node_v | 0.316117 |
| tail_ua | 44.0816 |
| sink_mv | 187.161 |
| input_cascode_mv | 92.7811 |
| tail_cascode_mv | 467.428 |
| tail_mv | 16.9606 |
| dac_source_mv | 33.5402 |
| dac_cascode_mv | 317.494 |

## cco


ss_high_supply_cold:

| figure | value |
|---|---|
| center_fs | 1.20136 |
| mismatch_pct | 1.37077e-06 |
| fp_mhz | 192.218 |
| fn_mhz | 192.218 |
| offset_pct_fs | 2.37809e-06 |
| kpair_mhz_per_ua | 2.76994 |
| iin_ua | 4 |

ff_low_supply_cold:

| figure | value |
|---|---|
| center_fs | 1.33217 |
| mismatch_pct | 1.96255e-07 |
| fp_mhz | 213.147 |
| fn_mhz | 213.147 |
| offset_pct_fs | 3.54325e-07 |
| kpair_mhz_per_ua | 2.95147 |
| iin_ua | 4 |

ff_low_supply_hot:

| figure | value |
|---|---|
| center_fs | 1.42833 |
| mismatch_pct | 1.84856e-08 |
| fp_mhz | 228.533 |
| fn_mhz | 228.533 |
| offset_pct_fs | 3.76947e-08 |
| kpair_mhz_per_ua | 2.80183 |
| iin_ua | 4 |

ss_fast_passives:

| figure | value |
|---|---|
| center_fs | 1.27044 |
| mismatch_pct | -7.13262e-08 |
| fp_mhz | 203.271 |
| fn_mhz | 203.271 |
| offset_pct_fs | -1.30131e-07 |
| kpair_mhz_per_ua | 2.78536 |
| iin_ua | 4 |

ff_slow_passives:

| figure | value |
|---|---|
| center_fs | 1.32986 |
| mismatch_pct | -1.11243e-06 |
| fp_mhz | 212.778 |
| fn_mhz | 212.778 |
| offset_pct_fs | -2.0292e-06 |
| kpair_mhz_per_ua | 2.91619 |
| iin_ua | 4 |

## sro


ss_high_supply_cold:

| figure | value |
|---|---|
| t1 | 6.124606e-08 |
| t2 | 2.801246e-07 |
| t3 | 9.468633e-07 |
| t4 | 1.016392e-06 |
| il | 4.640123e-06 |
| ih | 1.228841e-05 |
| fl_fs | 0.114219 |
| fh_fs | 0.359564 |
| idd_fl_ua | 4.64012 |
| idd_fh_ua | 12.2884 |

ff_low_supply_cold:

| figure | value |
|---|---|
| t1 | 5.382074e-08 |
| t2 | 2.473635e-07 |
| t3 | 9.394359e-07 |
| t4 | 1.001657e-06 |
| il | 4.649191e-06 |
| ih | 1.158580e-05 |
| fl_fs | 0.12917 |
| fh_fs | 0.401793 |
| idd_fl_ua | 4.64919 |
| idd_fh_ua | 11.5858 |

ff_low_supply_hot:

| figure | value |
|---|---|
| t1 | 5.790631e-08 |
| t2 | 2.684408e-07 |
| t3 | 9.484791e-07 |
| t4 | 1.012429e-06 |
| il | 6.684771e-06 |
| ih | 1.404036e-05 |
| fl_fs | 0.118745 |
| fh_fs | 0.390931 |
| idd_fl_ua | 6.68477 |
| idd_fh_ua | 14.0404 |

ss_fast_passives:

| figure | value |
|---|---|
| t1 | 5.856385e-08 |
| t2 | 2.667746e-07 |
| t3 | 9.524331e-07 |
| t4 | 1.025664e-06 |
| il | 3.091136e-06 |
| ih | 8.911931e-06 |
| fl_fs | 0.120071 |
| fh_fs | 0.341386 |
| idd_fl_ua | 3.09114 |
| idd_fh_ua | 8.91193 |

ff_slow_passives:

| figure | value |
|---|---|
| t1 | 6.240150e-08 |
| t2 | 2.886086e-07 |
| t3 | 9.369084e-07 |
| t4 | 1.003531e-06 |
| il | 8.139757e-06 |
| ih | 1.692612e-05 |
| fl_fs | 0.110518 |
| fh_fs | 0.375248 |
| idd_fl_ua | 8.13976 |
| idd_fh_ua | 16.9261 |

## loopgain


ss_high_supply_cold:

| figure | value |
|---|---|
| kcco_mhz_per_ua | 2.77427 |
| fl_fs | 0.115195 |
| fh_fs | 0.363447 |
| iu_ua | 7.90565 |
| ghts2 | 0.680594 |

ff_low_supply_cold:

| figure | value |
|---|---|
| kcco_mhz_per_ua | 2.94873 |
| fl_fs | 0.130276 |
| fh_fs | 0.405735 |
| iu_ua | 7.93309 |
| ghts2 | 0.805461 |

ff_low_supply_hot:

| figure | value |
|---|---|
| kcco_mhz_per_ua | 2.81692 |
| fl_fs | 0.11948 |
| fh_fs | 0.394696 |
| iu_ua | 7.99805 |
| ghts2 | 0.775071 |

ss_fast_passives:

| figure | value |
|---|---|
| kcco_mhz_per_ua | 2.79609 |
| fl_fs | 0.120939 |
| fh_fs | 0.344581 |
| iu_ua | 7.89534 |
| ghts2 | 0.617141 |

ff_slow_passives:

| figure | value |
|---|---|
| kcco_mhz_per_ua | 2.91874 |
| fl_fs | 0.111273 |
| fh_fs | 0.380456 |
| iu_ua | 7.93896 |
| ghts2 | 0.779678 |

## pfd


ss_high_supply_cold:

| figure | value |
|---|---|
| duty_minus97 | -0.933698 |
| duty_minus95 | -0.937002 |
| duty_minus90 | -0.898498 |
| duty_minus50 | -0.49855 |
| duty_minus10 | -0.100299 |
| duty_minus2 | -0.0208502 |
| duty_zero | -2.61003E-05 |
| duty_plus2 | 0.0208078 |
| duty_plus10 | 0.100248 |
| duty_plus50 | 0.498254 |
| duty_plus90 | 0.898212 |
| duty_plus95 | 0.935175 |
| duty_plus97 | 0.928875 |
| linearity_pct | 0.178785 |
| peak_min_v | 1.34325 |
| reset_ps | 155.776 |
| delay_ps | 84.9307 |
| power_uw | 48.7237 |

ff_low_supply_cold:

| figure | value |
|---|---|
| duty_minus97 | -0.926897 |
| duty_minus95 | -0.931327 |
| duty_minus90 | -0.898328 |
| duty_minus50 | -0.49837 |
| duty_minus10 | -0.100182 |
| duty_minus2 | -0.0209986 |
| duty_zero | -3.72108E-05 |
| duty_plus2 | 0.0209066 |
| duty_plus10 | 0.100151 |
| duty_plus50 | 0.498106 |
| duty_plus90 | 0.898024 |
| duty_plus95 | 0.929079 |
| duty_plus97 | 0.906267 |
| linearity_pct | 0.197634 |
| peak_min_v | 1.10157 |
| reset_ps | 169.204 |
| delay_ps | 90.8785 |
| power_uw | 34.1965 |

ff_low_supply_hot:

| figure | value |
|---|---|
| duty_minus97 | -0.926924 |
| duty_minus95 | -0.933013 |
| duty_minus90 | -0.89829 |
| duty_minus50 | -0.498434 |
| duty_minus10 | -0.100341 |
| duty_minus2 | -0.0211765 |
| duty_zero | -4.12779E-06 |
| duty_plus2 | 0.0210966 |
| duty_plus10 | 0.100362 |
| duty_plus50 | 0.498244 |
| duty_plus90 | 0.898046 |
| duty_plus95 | 0.930384 |
| duty_plus97 | 0.89946 |
| linearity_pct | 0.195405 |
| peak_min_v | 1.08158 |
| reset_ps | 166.959 |
| delay_ps | 90.8381 |
| power_uw | 33.5913 |

ss_fast_passives:

| figure | value |
|---|---|
| duty_minus97 | 0.0309376 |
| duty_minus95 | -0.889324 |
| duty_minus90 | -0.893906 |
| duty_minus50 | -0.497971 |
| duty_minus10 | -0.100151 |
| duty_minus2 | -0.0210128 |
| duty_zero | -8.61945E-05 |
| duty_plus2 | 0.0206064 |
| duty_plus10 | 0.100168 |
| duty_plus50 | 0.497449 |
| duty_plus90 | 0.892538 |
| duty_plus95 | 0.882771 |
| duty_plus97 | -0.0309654 |
| linearity_pct | 0.74618 |
| peak_min_v | 1.12196 |
| reset_ps | 255.665 |
| delay_ps | 139.225 |
| power_uw | 32.1548 |

ff_slow_passives:

| figure | value |
|---|---|
| duty_minus97 | -0.953613 |
| duty_minus95 | -0.948528 |
| duty_minus90 | -0.89876 |
| duty_minus50 | -0.498803 |
| duty_minus10 | -0.100102 |
| duty_minus2 | -0.0203571 |
| duty_zero | -2.94162E-06 |
| duty_plus2 | 0.0203481 |
| duty_plus10 | 0.100087 |
| duty_plus50 | 0.498668 |
| duty_plus90 | 0.898633 |
| duty_plus95 | 0.948378 |
| duty_plus97 | 0.95225 |
| linearity_pct | 0.136697 |
| peak_min_v | 1.32714 |
| reset_ps | 112.767 |
| delay_ps | 61.4464 |
| power_uw | 51.7574 |

sf_low_supply_cold:

| figure | value |
|---|---|
| duty_minus97 | 0.0307479 |
| duty_minus95 | -0.913373 |
| duty_minus90 | -0.898082 |
| duty_minus50 | -0.498431 |
| duty_minus10 | -0.0999735 |
| duty_minus2 | -0.0210106 |
| duty_zero | -3.71985E-05 |
| duty_plus2 | 0.0208577 |
| duty_plus10 | 0.100016 |
| duty_plus50 | 0.498076 |
| duty_plus90 | 0.8978 |
| duty_plus95 | 0.910363 |
| duty_plus97 | -0.0306368 |
| linearity_pct | 0.220048 |
| peak_min_v | 1.11473 |
| reset_ps | 205.824 |
| delay_ps | 112.656 |
| power_uw | 32.9087 |

fs_low_supply_cold:

| figure | value |
|---|---|
| duty_minus97 | 0.0308038 |
| duty_minus95 | -0.90636 |
| duty_minus90 | -0.897316 |
| duty_minus50 | -0.497865 |
| duty_minus10 | -0.1003 |
| duty_minus2 | -0.0211191 |
| duty_zero | -8.93121E-05 |
| duty_plus2 | 0.0207052 |
| duty_plus10 | 0.100176 |
| duty_plus50 | 0.497368 |
| duty_plus90 | 0.896855 |
| duty_plus95 | 0.904046 |
| duty_plus97 | -0.030937 |
| linearity_pct | 0.314539 |
| peak_min_v | 1.10481 |
| reset_ps | 218.158 |
| delay_ps | 116.897 |
| power_uw | 34.0766 |

## logic


ss_high_supply_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 321.906 |
| clk_to_out_mean_ps | 315.781 |
| skew_ps | 17.9651 |
| cross_low_v | 0.585931 |
| cross_high_v | 0.702258 |
| glitch_v | 0.144214 |
| clk_rise_ps | 54.8475 |
| clk_buf_ps | 67.9576 |
| power_bank_uw | 100.089 |
| power_clock_uw | 51.3065 |
| power_pfd_uw | 46.1415 |
| power_uw | 197.537 |
| pfd_duty | -0.750948 |

ff_low_supply_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 343.409 |
| clk_to_out_mean_ps | 337.473 |
| skew_ps | 16.6037 |
| cross_low_v | 0.496356 |
| cross_high_v | 0.591836 |
| glitch_v | 0.124164 |
| clk_rise_ps | 55.1915 |
| clk_buf_ps | 70.0753 |
| power_bank_uw | 66.862 |
| power_clock_uw | 34.8201 |
| power_pfd_uw | 32.3001 |
| power_uw | 133.982 |
| pfd_duty | -0.75083 |

ff_low_supply_hot:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 331.558 |
| clk_to_out_mean_ps | 326.558 |
| skew_ps | 17.9458 |
| cross_low_v | 0.500924 |
| cross_high_v | 0.589251 |
| glitch_v | 0.14929 |
| clk_rise_ps | 59.9437 |
| clk_buf_ps | 70.4352 |
| power_bank_uw | 68.4315 |
| power_clock_uw | 35.0266 |
| power_pfd_uw | 31.6006 |
| power_uw | 135.059 |
| pfd_duty | -0.750774 |

ss_fast_passives:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 549.108 |
| clk_to_out_mean_ps | 533.553 |
| skew_ps | 24.9869 |
| cross_low_v | 0.478386 |
| cross_high_v | 0.582692 |
| glitch_v | 0.107701 |
| clk_rise_ps | 76.0928 |
| clk_buf_ps | 99.7805 |
| power_bank_uw | 64.3055 |
| power_clock_uw | 32.7146 |
| power_pfd_uw | 30.5536 |
| power_uw | 127.574 |
| pfd_duty | -0.750466 |

ff_slow_passives:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 226.212 |
| clk_to_out_mean_ps | 223.642 |
| skew_ps | 10.0616 |
| cross_low_v | 0.605917 |
| cross_high_v | 0.709173 |
| glitch_v | 0.165995 |
| clk_rise_ps | 42.5066 |
| clk_buf_ps | 51.786 |
| power_bank_uw | 104.465 |
| power_clock_uw | 54.3797 |
| power_pfd_uw | 48.9148 |
| power_uw | 207.759 |
| pfd_duty | -0.751298 |

sf_low_supply_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 451.944 |
| clk_to_out_mean_ps | 437.12 |
| skew_ps | 38.889 |
| cross_low_v | 0.507409 |
| cross_high_v | 0.639486 |
| glitch_v | 0.117755 |
| clk_rise_ps | 61.477 |
| clk_buf_ps | 85.7811 |
| power_bank_uw | 66.721 |
| power_clock_uw | 34.295 |
| power_pfd_uw | 33.6238 |
| power_uw | 134.64 |
| pfd_duty | 0.247592 |

fs_low_supply_cold:

| figure | value |
|---|---|
| errors | 0 |
| clk_to_out_ps | 437.747 |
| clk_to_out_mean_ps | 424.148 |
| skew_ps | 26.4794 |
| cross_low_v | 0.468392 |
| cross_high_v | 0.564158 |
| glitch_v | 0.11621 |
| clk_rise_ps | 71.5202 |
| clk_buf_ps | 82.9948 |
| power_bank_uw | 66.1918 |
| power_clock_uw | 34.4563 |
| power_pfd_uw | 32.26 |
| power_uw | 132.908 |
| pfd_duty | -0.750328 |

