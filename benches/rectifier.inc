* bench model of the rectifier output
.subckt rectifier out vss mean=1.2 ripple=50m fripple=134.2k tramp=10u initial=0
vmean rising vss pwl(0 {initial} {tramp} {mean})
vripple source rising sin(0 {ripple/2} {fripple})
rsource source out 10
.ends
