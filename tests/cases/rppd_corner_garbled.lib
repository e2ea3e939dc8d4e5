* rppd corners with the wcs section cut short: its .ENDL is missing
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rppd  = 286.0
