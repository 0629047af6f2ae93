* UMBAR TONE STAIRCASE
* The including deck sets single_start and source_ohms, and its transient must
* reach single_start plus 13 holds. Levels are available source power in dBm.
* The last step repeats the reference to show what the staircase has left in
* the bias.
.param reference=-50 first=-40 stride=2
.param hold=6n rise=0.2n
.func volts(dbm) {sqrt(8*source_ohms*1e-3*pow(10, dbm/10))}
.func at(k) {single_start+k*hold}
.func level(k) {volts(first+(k-1)*stride)}
Vsingle single 0 PWL(0 0 {at(0)} 0 {at(0)+rise} {volts(reference)} {at(1)} {volts(reference)}
+ {at(1)+rise} {level(1)} {at(2)} {level(1)} {at(2)+rise} {level(2)} {at(3)} {level(2)}
+ {at(3)+rise} {level(3)} {at(4)} {level(3)} {at(4)+rise} {level(4)} {at(5)} {level(4)}
+ {at(5)+rise} {level(5)} {at(6)} {level(5)} {at(6)+rise} {level(6)} {at(7)} {level(6)}
+ {at(7)+rise} {level(7)} {at(8)} {level(7)} {at(8)+rise} {level(8)} {at(9)} {level(8)}
+ {at(9)+rise} {level(9)} {at(10)} {level(9)} {at(10)+rise} {level(10)} {at(11)} {level(10)}
+ {at(11)+rise} {level(11)} {at(12)} {level(11)} {at(12)+rise} {volts(reference)} {at(13)} {volts(reference)})
