* Ringamp resistor gates

* main and common-mode resistors fully on, from the bench
vsrc_bh bh_src 0 {vdd}
rsrc_bh bh_src vbh 1k
vsrc_bl bl_src 0 0
rsrc_bl bl_src vbl 1k
vsrc_ch ch_src 0 {vdd}
rsrc_ch ch_src vch 1k
vsrc_cl cl_src 0 0
rsrc_cl cl_src vcl 1k
