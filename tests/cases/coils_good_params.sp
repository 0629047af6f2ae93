* Transformer written with parameters, dots as drawn in the product
.subckt umbar_coils pad gate source drain load vss
.param lsec=0.32n lpri={lsec/4}
Lgate pad gate 2.1n
Lsecondary vss secondary_top {lsec}
Rsecondary secondary_top degen_top 1.3
Ldegen degen_top source 90p
Lprimary load drain {lpri}
Ktransformer Lsecondary Lprimary 0.8
.ends umbar_coils
