* BITRIM macro above its leaf cells

.subckt bitrim vdda vddd vss vrail vrefl clk bit out
* STREAM PATH
xret vddd vss clk bit q qb bitrim_retime
xdrv vrail vrefl vss qb drv bitrim_driver
xlad drv lad vss bitrim_ladder

* BUFFER
xbias vdda vss vbp bitrim_bias
xota vdda vss vbp lad out out bitrim_ota
.ends bitrim
