lunmd input mirror copy error, each tail against the current that enters its inputs

.param iffv=20u icompv=10u

.include benches/open_top.spice
vxb xbi xb 0

* ammeters at the mirror's inputs and tails
viff iff iffm 0
vib ib ibm 0
vicomp icomp icompm 0
vtail1 tail1o tail1 0
vtail2 tail2o tail2 0
vtail3 tail3o tail3 0

vdd vdd 0 {vdd}
iiac 0 iac {0.4*iffv}
iicomp 0 icomp {icompv}
iiff 0 iff {iffv}
iib 0 ib 2.5u
iibias 0 ibias 10u
.include benches/source_impedance.spice
.include benches/iac_source.spice

* at ss and -40 C one operating point was lost once the line input was in, as in dc_grid
.option rshunt=1e12

.control
* I_FF 10 to 40 uA and i_comp 0 to 20 uA, i_ac at 0.4 I_FF
let worst = 0
foreach iff 10u 20u 40u
  foreach icomp 0 10u 20u
    alterparam iffv = $iff
    alterparam icompv = $icomp
    reset
    op
    let copy = vector(3)
    let copy[0] = i(vtail1)/i(viff) - 1
    let copy[1] = i(vtail2)/(i(vib) + i(vicomp)) - 1
    let copy[2] = i(vtail3)/i(vib) - 1
    if vecmax(abs(copy)) > worst
      let worst = vecmax(abs(copy))
    end
  end
end
let copy_error_pct = 100*worst
print copy_error_pct
.endc
.end
