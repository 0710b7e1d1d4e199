* pair_in, extracted by Magic
.subckt pair_in da db ga gb s vss
X0 db gb s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X1 db gb s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X2 da ga s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X3 db gb s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 da ga s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=50.4788p ps=0.25364m w=8u l=1u pre_layout=0
X6 db gb s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X7 da ga s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X8 vss vss vss vss sg13_hv_nmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=1u pre_layout=0
X9 da ga s vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
Cw0 da db 1.48409e-15
Cw1 da ga 9.5048e-16
Cw2 da gb 4.66e-18
Cw3 da s 3.91473e-15
Cw4 da vss 1.54465e-15
Cw5 db ga 3.113e-17
Cw6 db gb 9.0988e-16
Cw7 db s 2.65906e-15
Cw8 db vss 1.60606e-15
Cw9 ga gb 1.86762e-15
Cw10 ga s 1.0485e-15
Cw11 ga vss 4.66717e-15
Cw12 gb s 1.02588e-15
Cw13 gb vss 5.04469e-15
Cw14 s vss 1.87675e-15
.ends pair_in
