* ==============================================================================
* common.sp : parameters shared by every bench deck
* ==============================================================================

* Mismatch
* dvt(n) is the threshold offset of an n-fin device. mismatch is 0 in nominal
* runs and 1 in a mismatch run, where .option seed picks the sample.
.param mismatch = 0
.func  dvt(n)   {mismatch*0.015*sqrt(2/n)*agauss(0, 1, 1)}

* Wire load
* cw is the 0.15 fF that every local net carries, placed by its driver.
.param cw = {0.15e-15*wire_scale}

* Convergence
* A band switch that is off leaves its capacitor floating, and BSIM-CMG then
* returns NaN in the transient. A 1 Gohm shunt on every node cures it and
* leaks under 1 nA.
.options rshunt=1e9
