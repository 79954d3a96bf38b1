.subckt hll_clamp outp outn vmid en enb vdda vss

* vmid sits where both devices are weakest at ss_cold, so the nfet is wide enough to bring each
* output within 1 mv of vmid in under 80 ns there, before the power-down current is read
xnp outp en vmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpp outp enb vmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnn outn en vmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpn outn enb vmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends hll_clamp
