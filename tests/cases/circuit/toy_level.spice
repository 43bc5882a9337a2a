.subckt wrap inp inn outp outn vcm ib vdd vss
xota inp inn outp outn vcm ib vdd vss ota
.ends wrap
