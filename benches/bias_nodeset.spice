* ----------------------------------------------------------------------------
* bias_nodeset.spice   starting guess for the bias of instance xlna
* ----------------------------------------------------------------------------

* typical values of the running bias
.nodeset v(xlna.xcore.xbias.pgate)=1.14  v(xlna.xcore.xbias.ngate)=0.69
.nodeset v(xlna.xcore.vbn)=0.82          v(xlna.xcore.vcas)=1.43
