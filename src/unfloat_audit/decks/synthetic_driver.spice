* three-state driver with a known conductance, ports in the kit's cell order
.subckt unfloat_synthetic_driver A TE_B VGND VNB VPB VPWR Z
vgate gate VGND pwl(0 {synthetic_on} {synthetic_release} {synthetic_on} {synthetic_release+synthetic_fall*(1-synthetic_threshold)} {synthetic_on*synthetic_threshold} {synthetic_release+synthetic_fall} 0)
bdriver A Z i = synthetic_conductance * max(v(gate) - synthetic_threshold, 0) / (1 - synthetic_threshold) * (v(A) - v(Z))
djunction VGND Z synthetic_junction
.model synthetic_junction d(is=1e-18 cjo=synthetic_junction_cap vj=0.7 m=0.45 fc=0.5)
.ends
