* Working state of the bias core, a start for the operating point
.nodeset v(xbias.vp)={vdd-0.75} v(xbias.vn)=0.6
