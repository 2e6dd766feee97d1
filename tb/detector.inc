* ------------------------------------------------------------------------------
* detector.inc  pixel sensor bench model
* ------------------------------------------------------------------------------
* The charge pulse of each bench is a current source into sensor, drawn to vss.
.subckt detector electrode sensor vss

* sensor
Cdet    sensor     vss        150f
Rs      sensor     electrode  100
Ileak   sensor     vss        100p

* leakage shot noise
* An ideal current source is silent in .noise, so 2qI is added as the thermal
* noise current of 2kT/(qI) held at 27 C. The resistor sits across a zero-volt
* source and its current is copied into sensor, so it carries no DC and needs
* no blocking capacitor that a transient would have to charge.
Rshot   vss        shot       517.4meg  temp=27
Vshot   shot       vss        0
Fshot   sensor     vss        Vshot     1

.ends detector
