.subckt biquad xa_p xa_n a_p a_n xb_p xb_n b_p b_n xs_p xs_n s_p s_n xg_p xg_n g_p g_n vcm iba ibb ibs ibg vdd vss
* op-amps of one biquad; its MRCs and capacitors sit in the core
xota_a xa_p xa_n a_p a_n vcm iba vdd vss ota
xota_b xb_p xb_n b_p b_n vcm ibb vdd vss ota
xota_s xs_p xs_n s_p s_n vcm ibs vdd vss ota
xota_g xg_p xg_n g_p g_n vcm ibg vdd vss ota

* estimated wire loads, op-amp to core
cw_a_p a_p vss 40f
cw_a_n a_n vss 40f
cw_b_p b_p vss 30f
cw_b_n b_n vss 30f
cw_s_p s_p vss 40f
cw_s_n s_n vss 40f
cw_g_p g_p vss 30f
cw_g_n g_n vss 30f
cw_xa_p xa_p vss 30f
cw_xa_n xa_n vss 30f
cw_xb_p xb_p vss 20f
cw_xb_n xb_n vss 20f
cw_xs_p xs_p vss 20f
cw_xs_n xs_n vss 20f
cw_xg_p xg_p vss 20f
cw_xg_n xg_n vss 20f
.ends biquad
