* A divider netlist in the extractor's form, written for the tests: each finger its own device,
* drain and source in either order, a dummy finger all on vss, stage Q's pair on tiq.
.subckt ilfd injp injn t0 t1 t2 t3 ib ip in qp qn vreg vss
X0 in qn tii vss sky130_fd_pr__nfet_01v8_lvt ad=2.61 pd=18.29 as=5.22 ps=36.58 w=18 l=0.45
X1 tii qn in vss sky130_fd_pr__nfet_01v8_lvt ad=5.22 pd=36.58 as=2.61 ps=18.29 w=18 l=0.45
X2 ip qp tii vss sky130_fd_pr__nfet_01v8_lvt ad=2.61 pd=18.29 as=5.22 ps=36.58 w=18 l=0.45
X3 tii qp ip vss sky130_fd_pr__nfet_01v8_lvt ad=5.22 pd=36.58 as=2.61 ps=18.29 w=18 l=0.45
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=0 ps=0 w=18 l=0.45
X5 qn ip tiq vss sky130_fd_pr__nfet_01v8_lvt ad=2.61 pd=18.29 as=5.22 ps=36.58 w=18 l=0.45
X6 tci ip in vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.45
X7 vreg ip vss sky130_fd_pr__res_high_po_2p85 l=10.5
C0 qn tii 1.5f
C1 qp vss 2.1f
.ends
