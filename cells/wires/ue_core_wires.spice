* ue_core_wires: estimated wire loads of the core
.subckt ue_core_wires X_AB X_BC Y_AB Y_BC M_R M_L E_AB EB_AB E_BC EB_BC VSSA

* memory nodes, short runs in the common-centroid cap array
C_x_ab X_AB VSSA 7f
C_x_bc X_BC VSSA 7f
C_y_ab Y_AB VSSA 7f
C_y_bc Y_BC VSSA 7f

* correlation outputs to the squaring inverters
C_m_r M_R VSSA 5f
C_m_l M_L VSSA 5f

* inputs across the core
C_e_ab E_AB VSSA 10f
C_eb_ab EB_AB VSSA 10f
C_e_bc E_BC VSSA 10f
C_eb_bc EB_BC VSSA 10f
.ends ue_core_wires
