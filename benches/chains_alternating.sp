signal and replica chains with an input alternating between plus and minus full scale: gain ratio at each compare edge
.include chains.inc

* input 0.25 V, its sign changing every sample while the sampler holds
vip ip_src 0 pulse({cm + 0.125} {cm - 0.125} 1n 0.5n 0.5n 3.5n 8n)
vin in_src 0 pulse({cm - 0.125} {cm + 0.125} 1n 0.5n 0.5n 3.5n 8n)

* sign of each stage's sample against the replica at its compare edge: stages 3 and 4 hold the
* sample after the one that stages 1, 2, 5 and 6 hold there
.csparam sign1=1 sign2=1 sign3=-1 sign4=-1 sign5=1 sign6=1

.end
