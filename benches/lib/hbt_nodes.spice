* HBT nodes of the macro

* The collector and emitter of every npn13G2 under xdut, which the post
* script's stress figure reads. They add to the deck's own save list, which
* must hold vdd, the followers' collector.
.save v(xdut.if_p) v(xdut.if_n) v(xdut.xcore.qe_p) v(xdut.xcore.qe_n)
+ v(xdut.xcore.ep1) v(xdut.xcore.ep2) v(xdut.xcore.ep3) v(xdut.xcore.ep4)
+ v(xdut.xcore.en1) v(xdut.xcore.en2) v(xdut.xcore.en3) v(xdut.xcore.en4)
+ v(xdut.xbuffer.fe_p) v(xdut.xbuffer.fe_n) v(xdut.lo_bias) v(xdut.rf_bias)
+ v(xdut.xbias.stack_mid) v(xdut.xbias.stack_low) v(xdut.rep_c) v(xdut.xreplica.rep_e)
+ v(xdut.xreplica.rep_t)
