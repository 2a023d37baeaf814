* lumped transformers at 2.4 GHz
* Every winding is defined end to end by k = 0.7 to the other winding and Q = 12 at f0.
* A centre-tapped winding is two halves coupled by khalf, each with half the winding resistance,
* so each half has Q = 12/(1 + khalf) and its coupling to a whole winding is 0.7*sqrt((1 + khalf)/2),
* or 0.7*(1 + khalf)/2 to a half of another split winding.

.param igd_f0 = 2.4g
.param igd_k = 0.7
.param igd_q = 12
.param igd_khalf = 0.4

* single-ended primary, centre-tapped secondary
.subckt igd_xfmr_se_ct p1 n1 p2 ct2 n2 l1=1n l2=1n
.param lh2 = {l2/(2*(1 + igd_khalf))}
.param rw1 = {6.283185307*igd_f0*l1/igd_q}
.param rw2 = {6.283185307*igd_f0*l2/igd_q}
.param kx = {igd_k*sqrt((1 + igd_khalf)/2)}
l1 p1 a1 {l1}
r1 a1 n1 {rw1}
l2a p2 a2 {lh2}
r2a a2 ct2 {rw2/2}
l2b ct2 b2 {lh2}
r2b b2 n2 {rw2/2}
k2h l2a l2b {igd_khalf}
k1a l1 l2a {kx}
k1b l1 l2b {kx}
.ends igd_xfmr_se_ct

* centre-tapped primary and secondary
.subckt igd_xfmr_ct_ct p1 ct1 n1 p2 ct2 n2 l1=1n l2=1n
.param lh1 = {l1/(2*(1 + igd_khalf))}
.param lh2 = {l2/(2*(1 + igd_khalf))}
.param rw1 = {6.283185307*igd_f0*l1/igd_q}
.param rw2 = {6.283185307*igd_f0*l2/igd_q}
.param kx = {igd_k*(1 + igd_khalf)/2}
l1a p1 a1 {lh1}
r1a a1 ct1 {rw1/2}
l1b ct1 b1 {lh1}
r1b b1 n1 {rw1/2}
l2a p2 a2 {lh2}
r2a a2 ct2 {rw2/2}
l2b ct2 b2 {lh2}
r2b b2 n2 {rw2/2}
k1h l1a l1b {igd_khalf}
k2h l2a l2b {igd_khalf}
k1a2a l1a l2a {kx}
k1a2b l1a l2b {kx}
k1b2a l1b l2a {kx}
k1b2b l1b l2b {kx}
.ends igd_xfmr_ct_ct

* centre-tapped primary, single-ended secondary
.subckt igd_xfmr_ct_se p1 ct1 n1 p2 n2 l1=1n l2=1n
.param lh1 = {l1/(2*(1 + igd_khalf))}
.param rw1 = {6.283185307*igd_f0*l1/igd_q}
.param rw2 = {6.283185307*igd_f0*l2/igd_q}
.param kx = {igd_k*sqrt((1 + igd_khalf)/2)}
l1a p1 a1 {lh1}
r1a a1 ct1 {rw1/2}
l1b ct1 b1 {lh1}
r1b b1 n1 {rw1/2}
l2 p2 a2 {l2}
r2 a2 n2 {rw2}
k1h l1a l1b {igd_khalf}
k1a l1a l2 {kx}
k1b l1b l2 {kx}
.ends igd_xfmr_ct_se

* lone winding, for feeds
.subckt igd_inductor p n l=1n
.param rw = {6.283185307*igd_f0*l/igd_q}
l1 p a {l}
r1 a n {rw}
.ends igd_inductor
