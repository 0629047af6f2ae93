* Transformer with n = 1.5, so k/n = 0.53
.subckt umbar_coils pad gate source drain load vss
.param lsec=300p k=0.8
Lgate pad gate 2n
Lsecondary vss secondary_top {lsec}
Ldegen secondary_top source 100p
Lprimary load drain {lsec/2.25}
Ktransformer Lprimary Lsecondary {k}
.ends umbar_coils
