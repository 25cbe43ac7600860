** Layout check test pair: a PMOS input pair and its NMOS sinks
.subckt ldo VDD VSS VP VN VBN
xamp VDD VSS VP VN VBN FB amp
.ends

* The ports take other names than the nets they are bound to, so the layout labels the top-level names
.subckt amp VDD VSS INP INN BIAS OUT
XM1A FA INP VCS VCS sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM1B OUT INN VCS VCS sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2
XM2A FA BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2
XM2B OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2
XMT VCS VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
.ends
