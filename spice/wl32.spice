* wl32 wordline load

* Metal2 defaults are the kit's nominal extraction values (sheet resistance in
* ohm per square, width and pitch in um, area cap in aF/um2, edge cap in aF/um).
* The edge cap counts on both sides of the wire.

* Place one cell and its pi section
.subckt wl32_cell near far vdd vss res=1 cap=1e-16
R1 near far {res}
C1 near vss {cap/2}
C2 far vss {cap/2}
X1 vdd far vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
X2 vdd far vdd vss sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends

* Chain 32 cells
.subckt wl32 wl vdd vss sheet_res=0.088 width=0.20 pitch=2.81 area_cap=18.180 edge_cap=34.798
.param res = {sheet_res*pitch/width}
.param cap = {(area_cap*width + 2*edge_cap)*pitch*1e-18}
X1 wl n1 vdd vss wl32_cell res={res} cap={cap}
X2 n1 n2 vdd vss wl32_cell res={res} cap={cap}
X3 n2 n3 vdd vss wl32_cell res={res} cap={cap}
X4 n3 n4 vdd vss wl32_cell res={res} cap={cap}
X5 n4 n5 vdd vss wl32_cell res={res} cap={cap}
X6 n5 n6 vdd vss wl32_cell res={res} cap={cap}
X7 n6 n7 vdd vss wl32_cell res={res} cap={cap}
X8 n7 n8 vdd vss wl32_cell res={res} cap={cap}
X9 n8 n9 vdd vss wl32_cell res={res} cap={cap}
X10 n9 n10 vdd vss wl32_cell res={res} cap={cap}
X11 n10 n11 vdd vss wl32_cell res={res} cap={cap}
X12 n11 n12 vdd vss wl32_cell res={res} cap={cap}
X13 n12 n13 vdd vss wl32_cell res={res} cap={cap}
X14 n13 n14 vdd vss wl32_cell res={res} cap={cap}
X15 n14 n15 vdd vss wl32_cell res={res} cap={cap}
X16 n15 n16 vdd vss wl32_cell res={res} cap={cap}
X17 n16 n17 vdd vss wl32_cell res={res} cap={cap}
X18 n17 n18 vdd vss wl32_cell res={res} cap={cap}
X19 n18 n19 vdd vss wl32_cell res={res} cap={cap}
X20 n19 n20 vdd vss wl32_cell res={res} cap={cap}
X21 n20 n21 vdd vss wl32_cell res={res} cap={cap}
X22 n21 n22 vdd vss wl32_cell res={res} cap={cap}
X23 n22 n23 vdd vss wl32_cell res={res} cap={cap}
X24 n23 n24 vdd vss wl32_cell res={res} cap={cap}
X25 n24 n25 vdd vss wl32_cell res={res} cap={cap}
X26 n25 n26 vdd vss wl32_cell res={res} cap={cap}
X27 n26 n27 vdd vss wl32_cell res={res} cap={cap}
X28 n27 n28 vdd vss wl32_cell res={res} cap={cap}
X29 n28 n29 vdd vss wl32_cell res={res} cap={cap}
X30 n29 n30 vdd vss wl32_cell res={res} cap={cap}
X31 n30 n31 vdd vss wl32_cell res={res} cap={cap}
X32 n31 n32 vdd vss wl32_cell res={res} cap={cap}
.ends

* Lump the gates and the wire
* sheet_res is accepted so that both loads take the same parameters. The kit
* device carries m rather than ng, because ng=32 lowers its gate charge (in the
* overlap term) by about a quarter against 32 single devices.
.subckt wl32_lumped wl vdd vss sheet_res=0.088 width=0.20 pitch=2.81 area_cap=18.180 edge_cap=34.798
X1 vdd wl vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=32
X2 vdd wl vdd vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=32
C1 wl vss {(area_cap*width + 2*edge_cap)*pitch*32e-18}
.ends
