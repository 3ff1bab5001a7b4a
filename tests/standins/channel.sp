.subckt dq_bundle n1_near dq_near n2_near n1_far dq_far n2_far VSS params: extra_ps=0
t1 n1_near VSS n1_far VSS z0=50 td=400p
tdq dq_near VSS dq_mid VSS z0=50 td={400p + extra_ps*1p}
rloss dq_mid dq_far 4
t2 n2_near VSS n2_far VSS z0=50 td=400p
ck1 n1_far dq_far 30f
ck2 n2_far dq_far 30f
.ends
.subckt dqs_pair t_near c_near t_far c_far VSS
tt t_near VSS t_mid VSS z0=50 td=400p
tc c_near VSS c_mid VSS z0=50 td=400p
rt t_mid t_far 4
rc c_mid c_far 4
.ends
