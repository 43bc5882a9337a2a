.subckt biquad xa_p xa_n a_p a_n xb_p xb_n b_p b_n xs_p xs_n s_p s_n xg_p xg_n g_p g_n vcm iba ibb ibs ibg vdd vss
* op-amps of one biquad; its MRCs and capacitors sit in the core
* a, b and g drive the MRC loads F*G, so their output stages carry four units (8 uA a side)
* The integrating stages a and b cross over near 15 MHz, where the nulling resistor and the
* larger output gate make a pole, so their resistor is a quarter of the unit's.
xota_a xa_p xa_n a_p a_n vcm iba vdd vss ota drive=4 zero_length=62.5
xota_b xb_p xb_n b_p b_n vcm ibb vdd vss ota drive=4 zero_length=62.5
* two units for the output pads' common-mode margin; the longer nulling resistor puts a zero
* under the extra pole of the drawn core's load on s_p and s_n
xota_s xs_p xs_n s_p s_n vcm ibs vdd vss ota drive=2 zero_length=300
xota_g xg_p xg_n g_p g_n vcm ibg vdd vss ota drive=4
.ends biquad
