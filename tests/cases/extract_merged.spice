* Magic-style extraction of a cell "pair", parallel fingers merged, written
* for the order test of layout/fingers.awk
.subckt pair_flat D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=0.5u M=2
C0 G D 0.5f
C1 S G 0.25f
C2 VSS D 1.5f $ **FLOATING
C3 D S 0f
C4 VSS G 2f
.ends
