* Stand-in for the static cell with a 2 ns supply tail after A rises
* 10 fF charges from VPWR through a 200 kohm switch and bleeds through 1 Tohm.
* X follows A through 1 kohm and draws nothing from VPWR.
.subckt kolm__and3_static_1 A B C VGND VNB VPB VPWR X
S1 VPWR tail A VGND tail_switch
Ctail tail VGND 10f
Rbleed tail VGND 1e12
Bx xi VGND V=v(A, VGND)
Rx xi X 1k
.model tail_switch sw vt=0.9 vh=0.01 ron=200k roff=1e15
.ends
