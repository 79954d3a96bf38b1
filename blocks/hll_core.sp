.include hll_string.sp
.include hll_bank_p.sp
.include hll_bank_n.sp
.include hll_clamp.sp

.subckt hll_core vrefh vrefl vmid outp outn str_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 pen10 pen11 pen12 pen13 pen14 pen15 penb0 penb1 penb2 penb3 penb4 penb5 penb6 penb7 penb8 penb9 penb10 penb11 penb12 penb13 penb14 penb15 nen0 nen1 nen2 nen3 nen4 nen5 nen6 nen7 nen8 nen9 nen10 nen11 nen12 nen13 nen14 nen15 nenb0 nenb1 nenb2 nenb3 nenb4 nenb5 nenb6 nenb7 nenb8 nenb9 nenb10 nenb11 nenb12 nenb13 nenb14 nenb15 cen cenb vdda vss

xstring vrefh vrefl str_en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss hll_string
xbankp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 outp pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 pen10 pen11 pen12 pen13 pen14 pen15 penb0 penb1 penb2 penb3 penb4 penb5 penb6 penb7 penb8 penb9 penb10 penb11 penb12 penb13 penb14 penb15 vdda vss hll_bank_p
xbankn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vrefh outn nen0 nen1 nen2 nen3 nen4 nen5 nen6 nen7 nen8 nen9 nen10 nen11 nen12 nen13 nen14 nen15 nenb0 nenb1 nenb2 nenb3 nenb4 nenb5 nenb6 nenb7 nenb8 nenb9 nenb10 nenb11 nenb12 nenb13 nenb14 nenb15 vdda vss hll_bank_n
xclamp outp outn vmid cen cenb vdda vss hll_clamp

* estimated wire load until the core is drawn
* output buses run the length of a bank, tap lines cross from the string to both banks
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_t0 t0 vss 5f
cwire_t1 t1 vss 5f
cwire_t2 t2 vss 5f
cwire_t3 t3 vss 5f
cwire_t4 t4 vss 5f
cwire_t5 t5 vss 5f
cwire_t6 t6 vss 5f
cwire_t7 t7 vss 5f
cwire_t8 t8 vss 5f
cwire_t9 t9 vss 5f
cwire_t10 t10 vss 5f
cwire_t11 t11 vss 5f
cwire_t12 t12 vss 5f
cwire_t13 t13 vss 5f
cwire_t14 t14 vss 5f
cwire_t15 t15 vss 5f
cwire_t16 vrefh vss 5f

* gate lines from the core edge to each switch
cwire_pen0 pen0 vss 3f
cwire_pen1 pen1 vss 3f
cwire_pen2 pen2 vss 3f
cwire_pen3 pen3 vss 3f
cwire_pen4 pen4 vss 3f
cwire_pen5 pen5 vss 3f
cwire_pen6 pen6 vss 3f
cwire_pen7 pen7 vss 3f
cwire_pen8 pen8 vss 3f
cwire_pen9 pen9 vss 3f
cwire_pen10 pen10 vss 3f
cwire_pen11 pen11 vss 3f
cwire_pen12 pen12 vss 3f
cwire_pen13 pen13 vss 3f
cwire_pen14 pen14 vss 3f
cwire_pen15 pen15 vss 3f
cwire_penb0 penb0 vss 3f
cwire_penb1 penb1 vss 3f
cwire_penb2 penb2 vss 3f
cwire_penb3 penb3 vss 3f
cwire_penb4 penb4 vss 3f
cwire_penb5 penb5 vss 3f
cwire_penb6 penb6 vss 3f
cwire_penb7 penb7 vss 3f
cwire_penb8 penb8 vss 3f
cwire_penb9 penb9 vss 3f
cwire_penb10 penb10 vss 3f
cwire_penb11 penb11 vss 3f
cwire_penb12 penb12 vss 3f
cwire_penb13 penb13 vss 3f
cwire_penb14 penb14 vss 3f
cwire_penb15 penb15 vss 3f
cwire_nen0 nen0 vss 3f
cwire_nen1 nen1 vss 3f
cwire_nen2 nen2 vss 3f
cwire_nen3 nen3 vss 3f
cwire_nen4 nen4 vss 3f
cwire_nen5 nen5 vss 3f
cwire_nen6 nen6 vss 3f
cwire_nen7 nen7 vss 3f
cwire_nen8 nen8 vss 3f
cwire_nen9 nen9 vss 3f
cwire_nen10 nen10 vss 3f
cwire_nen11 nen11 vss 3f
cwire_nen12 nen12 vss 3f
cwire_nen13 nen13 vss 3f
cwire_nen14 nen14 vss 3f
cwire_nen15 nen15 vss 3f
cwire_nenb0 nenb0 vss 3f
cwire_nenb1 nenb1 vss 3f
cwire_nenb2 nenb2 vss 3f
cwire_nenb3 nenb3 vss 3f
cwire_nenb4 nenb4 vss 3f
cwire_nenb5 nenb5 vss 3f
cwire_nenb6 nenb6 vss 3f
cwire_nenb7 nenb7 vss 3f
cwire_nenb8 nenb8 vss 3f
cwire_nenb9 nenb9 vss 3f
cwire_nenb10 nenb10 vss 3f
cwire_nenb11 nenb11 vss 3f
cwire_nenb12 nenb12 vss 3f
cwire_nenb13 nenb13 vss 3f
cwire_nenb14 nenb14 vss 3f
cwire_nenb15 nenb15 vss 3f
cwire_cen cen vss 3f
cwire_cenb cenb vss 3f

.ends hll_core
