* flat bitcell as the extractor writes it
.subckt dlc6t BL BLB WL Q QB VDD VSS NW PW
X0 QB Q VSS PW sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.4 as=0.17 ps=1.35 w=1.02 l=0.15
X1 Q QB VSS PW sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.4 as=0.17 ps=1.35 w=1.02 l=0.15
X2 Q WL BL PW sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.1 as=0.2 ps=1.94 w=0.68 l=0.15
X3 BLB WL QB PW sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.94 as=0.14 ps=1.1 w=0.68 l=0.15
X4 QB Q VDD NW sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.15
X5 VDD QB Q NW sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.41 as=0.12 ps=1.41 w=0.42 l=0.15
C0 Q VSS 0.42f
C1 QB VSS 0.42f
.ends
