.subckt hll_string vrefh vrefl str_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* units, 66 ohm and 300 um2 each for 0.7 % matching
xr1 t0 t1 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr2 t1 t2 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr3 t2 t3 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr4 t3 t4 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr5 t4 t5 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr6 t5 t6 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr7 t6 t7 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr8 t7 t8 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr9 t8 t9 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr10 t9 t10 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr11 t10 t11 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr12 t11 t12 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr13 t12 t13 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr14 t13 t14 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr15 t14 t15 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xr16 t15 vrefh sky130_fd_pr__res_generic_po w=14.8 l=20.3

* end dummies
* each is shorted on its neighbouring end net, so it carries no current and LVS can drop it once drawn
xrdummy_low t0 t0 sky130_fd_pr__res_generic_po w=14.8 l=20.3
xrdummy_high vrefh vrefh sky130_fd_pr__res_generic_po w=14.8 l=20.3

* foot switch
* about 5 ohm at tt, so the bottom taps see nearly the source impedance of the top ones and the
* string current stays near 0.9 mA. Regular vt keeps its leakage low when the string floats up in power-down.
xfoot t0 str_en vrefl vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

.ends hll_string
