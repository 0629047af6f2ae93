* Transformer written with both dots reversed
.subckt umbar_coils pad gate source drain load vss
Lgate pad gate_coil 2n
Rgate gate_coil gate 5.65
Ldegen source degen_mid 100p
Rdegen degen_mid secondary_top 0.424
Lsecondary secondary_top secondary_mid 300p
Rsecondary secondary_mid vss 1.27
Lprimary primary_mid load 75p
Rprimary drain primary_mid 0.318
Ktransformer Lprimary Lsecondary 0.8
.ends umbar_coils
