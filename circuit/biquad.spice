.subckt biquad xa_p xa_n a_p a_n xb_p xb_n b_p b_n xs_p xs_n s_p s_n xg_p xg_n g_p g_n vcm iba ibb ibs ibg vdd vss
* op-amps of one biquad; its MRCs and capacitors sit in the core
* a, b and g drive the MRC loads F*G, so their output stages carry four units (8 uA a side)
* The integrating stages a and b cross over near 15 MHz, where the nulling resistor and the
* larger output gate make a pole, so their resistor is a quarter of the unit's.
xota_a xa_p xa_n a_p a_n vcm iba vdd vss ota drive=4 zero_length=62.5
xota_b xb_p xb_n b_p b_n vcm ibb vdd vss ota drive=4 zero_length=62.5
* two units for the output pads' common-mode margin
xota_s xs_p xs_n s_p s_n vcm ibs vdd vss ota drive=2 zero_length=180
xota_g xg_p xg_n g_p g_n vcm ibg vdd vss ota drive=4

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
