* ----------------------------------------------------------------------------
* bias_nodeset.spice   starting guess for the bias of instance xlna
* ----------------------------------------------------------------------------

* typical values of the running bias, high gain
.nodeset v(xlna.xcore.xbias.pgate)=1.14  v(xlna.xcore.xbias.ngate)=0.69
.nodeset v(xlna.xcore.vbn)=0.82          v(xlna.xcore.vcas)=1.36
.nodeset v(xlna.xcore.iref)=1.36         v(xlna.xcore.vsteer)=0
.nodeset v(xlna.xcore.xstage.casc)=0.47  v(xlna.drn)={vdd}
