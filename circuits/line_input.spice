* line_input: the low-voltage iac pin, i_ac copied into xo
* i_ac enters an nmos diode at the pin, an nmos copy draws it from a pmos diode, and the
* pmos copy pushes it into xo. A 4 uA standing current, proportional to absolute temperature,
* holds the diode's gm up at a low i_ac, which the bandwidth row needs at i_ac = 1 uA and 125 C.

.subckt line_input iac xo vcasm vcasp iptat vdd vss

* pin diode and its copy
* w/l 226 holds the pin at or below 0.75 V at 62 uA, ss and -40 C
* 27 times the 45 um2 that the pin voltage alone allows: a trim found at 27 C leaves the copy
* error's 1/T part at -40 and 125 C, so that part falls with the square root of the area;
* the pin pole, gm at i_ac plus the standing current over the bench's 0.5 pF and the gate
* capacitance, bounds it
xni ni iac vss vss sg13_hv_nmos w=528u l=2.34u ng=24 as=132p ad=132p ps=572u pd=572u
xno no iac vss vss sg13_hv_nmos w=528u l=2.34u ng=24 as=132p ad=132p ps=572u pd=572u

* both cascodes on gc, one V_GS of the wide xnd above the pin, so ni and no sit the same
* 0.1 to 0.35 V below the pin at every current and corner; on vcasm the pin's cascode fell
* into triode at a low current and 125 C, and the 0.2 V between ni and no was a 4 % copy
* error through the bottom devices' drain conductance
* w/l 20 against xnd's 200, so the pin's cascode keeps about 0.1 V across it at 1 uA;
* l = 2 um, so the 2 V between their drains moves their V_GS by a few mV only
xnic iac gc ni vss sg13_hv_nmos w=40u l=2u ng=2 as=10p ad=10p ps=50u pd=50u
xnoc pd gc no vss sg13_hv_nmos w=40u l=2u ng=2 as=10p ad=10p ps=50u pd=50u
xnd gc gc iac vss sg13_hv_nmos w=200u l=1u ng=8 as=50p ad=50p ps=250u pd=250u

* pmos mirror into xo, w/l 160 so vcasp leaves it saturated up to 64 uA
* three times the area of a 120 by 1 um pair, the most that the pole at pd allows
* the cascodes are twice as wide as the copy's current alone needs, for the headroom at xo
* in an overload: at ss, 3.0 V, -40 C the cell still pushes 99.4 % of i_ac into xo at 2.74 V
xpi pi pd vdd vdd sg13_hv_pmos w=240u l=1.5u ng=12 as=60p ad=60p ps=252u pd=252u
xpic pd vcasp pi vdd sg13_hv_pmos w=120u l=0.5u ng=6 as=30p ad=30p ps=150u pd=150u
xpo po pd vdd vdd sg13_hv_pmos w=240u l=1.5u ng=12 as=60p ad=60p ps=252u pd=252u
xpoc xo vcasp po vdd sg13_hv_pmos w=120u l=0.5u ng=6 as=30p ad=30p ps=150u pd=150u

* standing current, 4 uA through xnd into the pin, which goes round the mirrors with i_ac and
* is taken back off at xo by a copy of a matched source, so every mirror carries i_ac + 4 uA
* and both cascodes of each mirror carry the same current
* proportional to absolute temperature, from iptat: the part of it that the mirrors' copy
* errors leave at xo, I_s delta V_T/(n V_T), then holds over temperature, and the offset code
* found at 27 C cancels it at -40 and 125 C as well
* the sources have no cascode, so the pin's cascode gate is up as soon as iptat is, before
* vcasp; with cascodes on vcasp the pin floated to 2.1 V until the bias came and the
* recovery transient stopped there. At l = 8 um the few hundred mV between gc and nr leave
* about 3 nA between the two at 27 C
* 512 um2 each for a small delta V_T
xps1 gc vpl vdd vdd sg13_hv_pmos w=64u l=8u ng=8 as=16p ad=16p ps=72u pd=72u
xps2 nr vpl vdd vdd sg13_hv_pmos w=64u l=8u ng=8 as=16p ad=16p ps=72u pd=72u
* their gate from a local diode at 2 uA, twice the trim bias diode's nmos, so it comes up in
* about 1.5 us whatever loads vpt
xnt vpl iptat vss vss sg13_hv_nmos w=4u l=8u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xpl vpl vpl vdd vdd sg13_hv_pmos w=32u l=8u ng=4 as=8p ad=8p ps=36u pd=36u
* 1:1 nmos mirror of the second source into xo, cascoded on vcasm like the input mirrors
* w/l 0.5 for a low gm/I, so its delta V_T moves the standing current little
* cascodes at l = 3 um: at l = 1 um the cell's output conductance at xo was 21 nA/V at
* ss_hot, with 5.3 uA through the sink, and at xo = 1.8 V it took 7 nA more off xo than the
* standing current put in, so transfer_error_wide read 0.19 uA at ss_hot
xnr nrb nr vss vss sg13_hv_nmos w=16u l=32u ng=2 as=4p ad=4p ps=18u pd=18u
xnrc nr vcasm nrb vss sg13_hv_nmos w=48u l=3u ng=6 as=12p ad=12p ps=54u pd=54u
xns nsb nr vss vss sg13_hv_nmos w=16u l=32u ng=2 as=4p ad=4p ps=18u pd=18u
xnsc xo vcasm nsb vss sg13_hv_nmos w=48u l=3u ng=6 as=12p ad=12p ps=54u pd=54u

.ends line_input
