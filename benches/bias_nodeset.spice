* ----------------------------------------------------------------------------
* bias_nodeset.spice   starting guess for the bias of instance xlna
* ----------------------------------------------------------------------------

* typical values of the running bias, high gain
.nodeset v(xlna.xcore.xbias_pgate)=1.28  v(xlna.xcore.xbias_ngate)=0.70
.nodeset v(xlna.xcore.vbn)=0.84          v(xlna.xcore.vcas)=1.22
.nodeset v(xlna.xcore.iref)=1.22         v(xlna.xcore.vsteer)=0
.nodeset v(xlna.xcore.xstage_casc)=0.34  v(xlna.drn)={vdd}
