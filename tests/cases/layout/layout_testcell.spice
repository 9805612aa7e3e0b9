* layout_testcell    schematic of the layout library's test cell
* w is the total width of nf fingers. The dummy fingers are left out, since
* each has its gate, source and drain on one net and LVS drops it.
.subckt layout_testcell IREF IOUT X BIAS SRC WELL OUT2 IN OUT VDD VSS
XMN1 IREF IREF VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XMN2 IOUT IREF VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2
XMN3 OUT  IN   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
XMP1 X    BIAS SRC WELL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4
XMP2 OUT2 BIAS VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2
XMP3 OUT  IN   VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
.ends
