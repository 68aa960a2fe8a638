* ue_edge estimated wire loads
.subckt ue_edge_wires VSSA TAIL D1 D2 N1 N2 J1 J2 CMP S1 S2 E EB
Ctail TAIL VSSA 4f
Cd1 D1 VSSA 4f
Cd2 D2 VSSA 4f
Cn1 N1 VSSA 3f
Cn2 N2 VSSA 3f
Cj1 J1 VSSA 3f
Cj2 J2 VSSA 3f
Ccmp CMP VSSA 3f
Cs1 S1 VSSA 1f
Cs2 S2 VSSA 1f
Ce E VSSA 5f
Ceb EB VSSA 5f
.ends
