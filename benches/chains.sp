signal and replica chains with a dc input equal to the reference: gain ratio at each compare edge
.include chains.inc

* input 0.25 V, equal to the reference
vip ip_src 0 {cm + 0.125}
vin in_src 0 {cm - 0.125}

* sign of each stage's sample against the replica at its compare edge
.csparam sign1=1 sign2=1 sign3=1 sign4=1 sign5=1 sign6=1

.end
