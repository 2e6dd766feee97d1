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
* noise of 2kT/(qI) held at 27 C, coupled through a blocking capacitor.
Rshot   sensor     shot       517.4meg  temp=27
Cshot   shot       vss        1u

.ends detector
