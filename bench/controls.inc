* ANALOG CONTROL PINS
* Static logic levels through 50 Ohm, as a stdcell output would drive them.
vc_en  c_en  0 {c_en*vddd}
vc_rst c_rst 0 {c_rst*vddd}
vc_oen c_oen 0 {c_oen*vddd}
vc_b1  c_b1  0 {c_b1*vddd}
vc_b2  c_b2  0 {c_b2*vddd}
vc_ia  c_ia  0 {c_ia*vddd}
vc_nt  c_nt  0 {c_nt*vddd}
rc_en  c_en  bias_en 50
rc_rst c_rst rst_int 50
rc_oen c_oen out_en  50
rc_b1  c_b1  cap_b1  50
rc_b2  c_b2  cap_b2  50
rc_ia  c_ia  ia_hi   50
rc_nt  c_nt  n_third 50

xdut vdda vddd 0 ipd iref ilp ibp bias_en rst_int out_en cap_b1 cap_b2 ia_hi n_third supply_ok ammof_analog
