* Lumped inductors of Q 15 at 122 GHz, kept outside the layout

.subckt ind_q15 p m l=30p
l1 p x {l}
* series loss for Q 15 at 122 GHz
r1 x m {2*3.14159265*122e9*l/15}
.ends ind_q15
