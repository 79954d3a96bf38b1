.include hll_core.sp
.include hll_bbm.sp
.include ../build/logic/hll_ctrl.sp

.subckt hairlineladder clk pd code3 code2 code1 code0 ready outp outn vrefh vrefl vmid vdda vddd vss

* code register and sequencing
xctrl clk pd code3 code2 code1 code0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 str_wake clamp ready vddd vss hll_ctrl

* foot switch gate through its own buffer
* the flop alone is slow into 300 fF of gate, and the decode gates on its net kick the string at every code change
xbufstring str_wake vss vss vddd vddd str_en sky130_fd_sc_hd__buf_4

* p bank drivers
xdrivep0 sel0 pen0 penb0 vdda vss hll_bbm
xdrivep1 sel1 pen1 penb1 vdda vss hll_bbm
xdrivep2 sel2 pen2 penb2 vdda vss hll_bbm
xdrivep3 sel3 pen3 penb3 vdda vss hll_bbm
xdrivep4 sel4 pen4 penb4 vdda vss hll_bbm
xdrivep5 sel5 pen5 penb5 vdda vss hll_bbm
xdrivep6 sel6 pen6 penb6 vdda vss hll_bbm
xdrivep7 sel7 pen7 penb7 vdda vss hll_bbm
xdrivep8 sel8 pen8 penb8 vdda vss hll_bbm
xdrivep9 sel9 pen9 penb9 vdda vss hll_bbm
xdrivep10 sel10 pen10 penb10 vdda vss hll_bbm
xdrivep11 sel11 pen11 penb11 vdda vss hll_bbm
xdrivep12 sel12 pen12 penb12 vdda vss hll_bbm
xdrivep13 sel13 pen13 penb13 vdda vss hll_bbm
xdrivep14 sel14 pen14 penb14 vdda vss hll_bbm
xdrivep15 sel15 pen15 penb15 vdda vss hll_bbm

* n bank drivers
xdriven0 sel0 nen0 nenb0 vdda vss hll_bbm
xdriven1 sel1 nen1 nenb1 vdda vss hll_bbm
xdriven2 sel2 nen2 nenb2 vdda vss hll_bbm
xdriven3 sel3 nen3 nenb3 vdda vss hll_bbm
xdriven4 sel4 nen4 nenb4 vdda vss hll_bbm
xdriven5 sel5 nen5 nenb5 vdda vss hll_bbm
xdriven6 sel6 nen6 nenb6 vdda vss hll_bbm
xdriven7 sel7 nen7 nenb7 vdda vss hll_bbm
xdriven8 sel8 nen8 nenb8 vdda vss hll_bbm
xdriven9 sel9 nen9 nenb9 vdda vss hll_bbm
xdriven10 sel10 nen10 nenb10 vdda vss hll_bbm
xdriven11 sel11 nen11 nenb11 vdda vss hll_bbm
xdriven12 sel12 nen12 nenb12 vdda vss hll_bbm
xdriven13 sel13 nen13 nenb13 vdda vss hll_bbm
xdriven14 sel14 nen14 nenb14 vdda vss hll_bbm
xdriven15 sel15 nen15 nenb15 vdda vss hll_bbm

* clamp driver
xdriveclamp clamp cen cenb vdda vss hll_bbm

* string, banks and clamps
xcore vrefh vrefl vmid outp outn str_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 pen10 pen11 pen12 pen13 pen14 pen15 penb0 penb1 penb2 penb3 penb4 penb5 penb6 penb7 penb8 penb9 penb10 penb11 penb12 penb13 penb14 penb15 nen0 nen1 nen2 nen3 nen4 nen5 nen6 nen7 nen8 nen9 nen10 nen11 nen12 nen13 nen14 nen15 nenb0 nenb1 nenb2 nenb3 nenb4 nenb5 nenb6 nenb7 nenb8 nenb9 nenb10 nenb11 nenb12 nenb13 nenb14 nenb15 cen cenb vdda vss hll_core
.ends hairlineladder
