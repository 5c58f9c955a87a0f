* Reset and select lines of a 64x64 array, from the row driver to the tile at the far end

* 61 pixels of metal2 at 0.14 um (36 ohm a pixel), in three sections, with the
* wiring of the drawn pixel's extraction: 9.6 fF a pixel on RSTR (8.8 on RSTC)
* and 10.0 fF on SEL
.param rline=2196 cline_reset=585f cline_select=610f

* RESET LINES
* The reset decode's NAND in each of the 61 other pixels of a row (RSTR) or a
* column (RSTC): one high-Vt PMOS gate with its channel at VDD and one NMOS
* gate with its channel at VSS.
.subckt row_reset NEAR FAR VDD VSS
r1 NEAR n1 {rline/3}
c1 n1 VSS {cline_reset/3}
xp1 VDD n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
xn1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
r2 n1 n2 {rline/3}
c2 n2 VSS {cline_reset/3}
xp2 VDD n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
xn2 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
r3 n2 FAR {rline/3}
c3 FAR VSS {cline_reset/3}
xp3 VDD FAR VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21
xn3 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21
.ends row_reset

* SELECT LINES
* Two row-select switches in each of the 61 other pixels of the row, channels at VSS
.subckt row_select NEAR FAR VSS
r1 NEAR n1 {rline/3}
c1 n1 VSS {cline_select/3}
xg1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
r2 n1 n2 {rline/3}
c2 n2 VSS {cline_select/3}
xg2 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
r3 n2 FAR {rline/3}
c3 FAR VSS {cline_select/3}
xg3 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=42
.ends row_select
