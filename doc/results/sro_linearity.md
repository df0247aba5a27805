# SRO frequency against sw duty

Made by `signoff sim benches/review.toml sro_linearity --corner typical,slow_cold,fast_hot -j 3 --out build/review/sro_linearity`, on the schematic.

typical: failed, p1=4.1652..10.26, p2=26.761..63.84, isupply=7.2586e-06..1.283e-05, f_mhz_d10=22.595, idd_ua_d10=7.2585, f_mhz_d30=30, idd_ua_d30=8.6944, f_mhz_d50=37.918, idd_ua_d50=10.141, f_mhz_d70=45.457, idd_ua_d70=11.364, f_mhz_d90=53.58, idd_ua_d90=12.829, trise=6.0008e-07, tfall=9.0013e-07, pl1=5.8354, sl1=3.8872e-07, ql1=2.1673e-14, ph=18.925, sh=3.7103e-07, qh=6.5306e-15, pl2=31.955, sl2=3.4435e-07, ql2=1.9195e-14, fl_mhz=17.935, fh_mhz=56.814, switch_delay_rise_ps=73.29, switch_delay_fall_ps=463.96, switch_delay_ps=463.96, dev_pct_d10=0 and 5 more

slow_cold: failed, p1=3.5737..8.4947, p2=23.553..53.035, isupply=4.5564e-06..8.7346e-06, f_mhz_d10=19.979, idd_ua_d10=4.5564, f_mhz_d30=25.6, idd_ua_d30=5.5238, f_mhz_d50=31.829, idd_ua_d50=6.5803, f_mhz_d70=39.058, idd_ua_d70=7.8088, f_mhz_d90=44.54, idd_ua_d90=8.7346, trise=6.001e-07, tfall=9.0017e-07, pl1=5.2106, sl1=3.4999e-07, ql1=2.1674e-14, ph=16.425, sh=3.0949e-07, qh=6.5315e-15, pl2=27.591, sl2=3.0979e-07, ql2=1.9196e-14, fl_mhz=16.148, fh_mhz=47.385, switch_delay_rise_ps=244.72, switch_delay_fall_ps=589.17, switch_delay_ps=589.17, dev_pct_d10=0 and 5 more

fast_hot: failed, p1=3.9757..10.185, p2=25.529..63.265, isupply=1.3352e-05..2.0177e-05, f_mhz_d10=21.553, idd_ua_d10=13.352, f_mhz_d30=29.039, idd_ua_d30=14.98, f_mhz_d50=36.9, idd_ua_d50=16.63, f_mhz_d70=44.784, idd_ua_d70=18.432, f_mhz_d90=53.08, idd_ua_d90=20.177, trise=6.0006e-07, tfall=9.0012e-07, pl1=5.3993, sl1=3.6029e-07, ql1=2.1671e-14, ph=18.05, sh=3.6703e-07, qh=6.5328e-15, pl2=30.65, sl2=3.1857e-07, ql2=1.9195e-14, fl_mhz=16.625, fh_mhz=56.183, switch_delay_rise_ps=355.29, switch_delay_fall_ps=490.37, switch_delay_ps=490.37, dev_pct_d10=0 and 5 more
