v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -40 -20 0 0 {name=p1 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -40 0 0 0 {name=p2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -40 20 0 0 {name=p3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 40 -20 0 1 {name=p4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 40 0 0 1 {name=p5 sig_type=std_logic lab=0}
