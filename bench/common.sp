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
* The kit flip-flops hold nodes that see only off FinFETs at the operating
* point, and the OSDI devices take no gmin, so no deck with the PFD finds its
* operating point without a path to ground. A 1 Gohm shunt on every node
* gives one and leaks under 1 nA.
.options rshunt=1e9
