* napvfc

.include vfc_bias.spice
.include vfc_vtoi.spice
.include vfc_cdc.spice
.include vfc_trim.spice
.include vfc_vwc.spice
.include vfc_buf.spice

.subckt napvfc vdd vss vdd_core vin vh vl ibias rst_n fout fout_core
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
Xbias vdd vss ibias bn bp vfc_bias
Xvtoi vdd vss vin isink bn bp vfc_vtoi
Xtrim vdd vss vdd_core trim0 trim1 trim2 trim3 trim4 trim5 trim6 rst_n
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 rst_nh vfc_trim
Xcdc vdd vss isink up vc tp0 tp1 tp2 tp3 tp4 tp5 tp6 vfc_cdc
Xvwc vdd vss vc vh vl rst_nh up bn bp vfc_vwc
Xbuf vdd vss vdd_core up fout fout_core vfc_buf
.ends napvfc
