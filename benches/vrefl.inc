* SECOND REFERENCE RAIL
* vrefl is tied to vss unless a deck or row sets it, and it is fed through 300 Ohm, the largest
* source impedance that the datasheet allows.
.param vrefl=0
.csparam low={vrefl}
vlow low_source 0 {vrefl}
rlow low_source vrefl 300
