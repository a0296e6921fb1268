* STRONGARM COMPARATOR
.subckt strongarm inp inn clk out vdd vss

* CLOCK BUFFER
XMC1N clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; small input, clk sees gates only
XMC1P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; twice the nfet for a centred threshold
XMC2N clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; drives tail and four precharge gates
XMC2P clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; fast precharge edge

* TAIL
XMT tail clkd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; keeps the pair's sources near ground

* INPUT PAIR
XMIP drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; W*L 6 um2 keeps the offset sigma near 2.4 mV
XMIN drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; matched to XMIP

* LATCH
* vom sits over the inp device, so it falls when inp > inn.
XMLNM vom vop drain_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; long enough to keep latch offset small
XMLNP vop vom drain_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; matched to XMLNM
XMLPM vom vop vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; same area as the nfets for matching
XMLPP vop vom vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; matched to XMLPM

* PRECHARGE
XMPOM vom clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; resets within a 15 ns low phase
XMPOP vop clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to XMPOM
XMPDP drain_p clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears memory on the pair's drains
XMPDN drain_n clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to XMPDP

* LATCH BUFFERS
* Two inverters on each side keep the SR latch's state-dependent input load off vom and vop.
* Driven straight from vom and vop the NANDs gave about 4 mV of hysteresis.
XMBM1N vom_b vom vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; least load on the latch node
XMBM1P vom_b vom vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; threshold near mid supply
XMBP1N vop_b vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; matched to XMBM1N
XMBP1P vop_b vop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; matched to XMBM1P
XMBM2N set_n vom_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; drives one NAND input
XMBM2P set_n vom_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum pair
XMBP2N reset_n vop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; drives the other NAND input
XMBP2P reset_n vop_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; minimum pair

* SR LATCH
* Both inputs rest high during precharge, so the pair of NANDs holds the last decision.
XMSP1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; small, the buffers drive it
XMSP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; holding feedback
XMSN1 q set_n set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; stacked pair as wide as the pfets
XMSN2 set_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; stacked pair as wide as the pfets
XMRP1 qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; mirror of the set side
XMRP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; holding feedback
XMRN1 qb reset_n reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; stacked pair as wide as the pfets
XMRN2 reset_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; stacked pair as wide as the pfets

* OUTPUT BUFFER
XMON out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; drives the logic input bridge
XMOP out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; equal rise and fall
XMDN qdummy q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; loads q as out loads qb
XMDP qdummy q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; copy of XMOP

* WIRE LOADS
Cw_clkb clkb vss 2f ; wire estimate
Cw_clkd clkd vss 6f ; wire estimate
Cw_tail tail vss 3f ; wire estimate
Cw_drain_p drain_p vss 2f ; wire estimate
Cw_drain_n drain_n vss 2f ; wire estimate
Cw_vom vom vss 3f ; wire estimate
Cw_vop vop vss 3f ; wire estimate
Cw_vom_b vom_b vss 1f ; wire estimate
Cw_vop_b vop_b vss 1f ; wire estimate
Cw_set_n set_n vss 1.5f ; wire estimate
Cw_reset_n reset_n vss 1.5f ; wire estimate
Cw_q q vss 2f ; wire estimate
Cw_qb qb vss 2f ; wire estimate
Cw_out out vss 5f ; wire estimate
Cw_inp inp vss 3f ; wire estimate
Cw_inn inn vss 3f ; wire estimate
.ends strongarm
