* ----------------------------------------------------------------------------
* sensor.inc : bench model of one side of the MEMS sensor
* ----------------------------------------------------------------------------
* The rest capacitance crest sits between EXC and X. The change dC (the
* voltage of node dc, read as fF) is a 10 fF capacitor from a source at
* V(X) + (V(EXC) - V(X))*dC/10 fF, so it carries dC*(V(EXC) - V(X)) at every
* instant and a movement of X reaches it as it would a real plate. dC may
* change between frames while X is held.
.subckt bench_sensor exc x dc crest=900f
crest  exc x   {crest}
bdelta delta 0 v = v(x) + (v(exc) - v(x)) * v(dc) / 10
cdelta delta x 10f
.ends bench_sensor
