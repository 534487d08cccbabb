* Ringamp resistor gates from the bias cell, which wakes with en
.include cells/ringamp_bias.spice
xbias en vbh vbl vch vcl vdd 0 ringamp_bias
cwire_bh vbh 0 50f
cwire_bl vbl 0 50f
cwire_ch vch 0 50f
cwire_cl vcl 0 50f
