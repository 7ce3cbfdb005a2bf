# Logic and its co-simulation

| Failure | Cause | Fix |
|---|---|---|
| A calibration to code 9 returned code 0 in the logic bench | The previous run's late comparator answer arrived last when the model's delay was shortened | The testbench waits out the old delay before it changes it |
| A glitch test counted REP_EN rises from before the glitch | Records kept across the glitch | Records cleared at the glitch |
| `before` rejected as an identifier | It is a SystemVerilog keyword | Renamed |
| The logic's outputs stayed at 0 in ngspice | ngspice does not expand `$ROOT` in the d_cosim arguments, and a missing image is only a warning | The sign-off tool links the image into each run folder; every calibrated bench checks that CAL_DONE rose |
| A second `tran` in one ngspice session did not rerun the Verilog | d_cosim starts Icarus once | One transient per bench |
| The synchronizer's constant input produced a tie cell | A flop fed from 1'b1 | The first stage samples EN itself |
