* Transformer with the secondary's dot alone reversed
.subckt umbar_coils pad gate source drain load vss
.param lsec=300p
Lgate pad gate 2n
Ldegen source secondary_top 100p
Lsecondary secondary_top vss {lsec}
Lprimary load drain {lsec/4}
Ktransformer Lprimary Lsecondary 0.8
.ends umbar_coils
