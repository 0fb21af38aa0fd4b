* lock codes of a 3.0 pF sensor at the corner's MIM scale, counting the pad
* and the sense node's own 50 fF
.param mim = {cap_carea/1.5e-15}
.param node = 3.55
.param coarse = {floor((0.5*node - 0.55*mim)/(0.2*mim))}
.param xfine = {1 - (0.5*node - 0.2*coarse*mim)/mim}
.param fine = {max(0, min(255, floor((xfine - 0.15)/0.3*256 + 0.5)))}
