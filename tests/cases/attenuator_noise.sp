* Matched pad of loss 2 ahead of a silent load, at {celsius} C
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
R1 in mid 8.5786
R2 mid 0 141.421
R3 mid out 8.5786
Rload out 0 50 noisy=0
.control
set temp={celsius}
set wr_singlescale
set wr_vecnames
noise v(out) Vsource lin 7 6e9 7.5e9
setplot noise1
wrdata attenuator_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
