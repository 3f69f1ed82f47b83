* BIAS CORE LEVEL
* Voltage across Rb at tt. A core below half of it has not started.
.csparam vcore_design=0.0876
