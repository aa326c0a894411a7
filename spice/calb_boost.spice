* calb_boost: the converter, leaf cells joined by hand
.subckt calb_boost VDD VSS PGND VIN VOUT LX VREF

* bias
xbias VDD VSS ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias

* regulation loop
xdivider vout_k fb VSS calb_divider
xfbc VDD VSS ib_fbc fb VREF en calb_fbc

* timing and steering
xosc VDD VSS ib_osc run_on run_off p_on done_on done_off done_pfet calb_osc_core
xsteer VDD VSS en zc lxhi ilim done_on done_off done_pfet bias_ok run_on run_off arm clc_on n_on p_on damp calb_steer

* comparators on the switch node
xzcd VDD VSS ib_zcd lx_k vout_k arm zc lxhi en calb_zcd
xclc VDD VSS ib_clc cs csn clc_on ilim calb_clc

* power path
xdriver VDD vout_k PGND n_on p_on damp ng pg dg calb_driver
xpower lx_k vout_k VIN PGND ng pg dg cs csn calb_power

* estimated metal of the power nets
* lx_k, vout_k and csn are the cell-side ends; the comparators sense there
rlx lx_k LX 30m
rvout vout_k VOUT 30m
rpgnd csn PGND 30m
.ends calb_boost
