* ilfd, extracted by Magic
.subckt ilfd a g s vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=328.28 ps=2.31794k w=12 l=0.45
X1 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=4 ps=20 w=18 l=0.45
X2 s g a vss sky130_fd_pr__nfet_01v8_lvt ad=6 pd=30 as=0 ps=0 w=18 l=0.45
X3 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=4 ps=20 w=12 l=0.45
X4 a s vss sky130_fd_pr__res_high_po_2p85 l=10.5
X5 a s vss sky130_fd_pr__res_high_po_2p85 l=10.5
C0 a s 1.5e-15
.ends ilfd
