* trim_resistors: the offset dacs' resistors from vref to the ota reference inputs

.subckt trim_resistors vref ref1 ref2 ref3 dump32 vss

* t21 pair, 2 kOhm each, so a code moves ref2 against ref1 by two units, 0.25 mV at 27 C
* the base current of ota1's and ota2's reference inputs flows through them too
xr1 ref1 vref vss rppd w=2u l=15.3u
xr2 ref2 vref vss rppd w=2u l=15.3u

* t32 pair, twice as long for the same lift from 64 units of the dac and 64 of the trim bias
xr3 ref3 vref vss rppd w=2u l=30.6u
xrd dump32 vref vss rppd w=2u l=30.6u

.ends trim_resistors
