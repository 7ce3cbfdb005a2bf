# Logic and its co-simulation

trugate_ctrl (rtl/trugate_ctrl.sv) runs the start-up search of the hold code, tracks the code after it,
and sequences the channel enables. Every register is reset while EN is low, and every output is then low.

| Port | Direction | Notes |
|---|---|---|
| clk | in | 1 MHz |
| en | in | asynchronous reset, released through a two-flop synchronizer |
| sel[1:0] | in | sampled at each rising edge once calibration has ended, stable 100 ns before it |
| cmp | in | comparator output, 1 while the replica's gate is below VREF, through a two-flop synchronizer |
| trim_load | in | 1 at the release of EN skips the search and starts from trim |
| trim[3:0] | in | the code loaded with trim_load |
| ch_en[3:0] | out | one channel enable at most |
| dac[3:0] | out | hold code of hold_dac, shared by the channels and the replica |
| rep_en, cmp_en | out | replica and comparator power, during the search and each wake |
| cal_done | out | the search has ended or a code was loaded |

In the co-simulation wrapper (spice/trugate_ctrl_cosim.spice) the new inputs are the pins TRIM_LOAD and
TRIM0 to TRIM3. Every bench of the sign-off ties them to GND, so the search runs as before, except the
stress bench's EN-drop and wake decks, which load the code that its first deck calibrated.

## Start-up

Clocks are counted from the release of EN, where the synchronizer's output rises at clock 2. Without
trim_load, REP_EN and CMP_EN rise at clock 2, the first trial bit is set at clock 6, one bit is decided
every 14 clocks, and CAL_DONE rises at clock 62. With trim_load high at clock 2, the code is set to trim
and CAL_DONE rises at that clock, with no search. trim_load and trim are read only at clock 2, so you must
hold them steady from before EN rises until then.

## Tracking

After CAL_DONE the replica and the comparator wake every 512 clocks (first at clock 574, or 514 with a
loaded code). A wake keeps REP_EN and CMP_EN high for 18 clocks, the search's four clocks of warm-up and
one 14-clock bit slot, and the comparator is read at the slot's last clock, exactly as in a search bit.
The wake then sets a pending code one step from the present one: up when the replica is below VREF and
down when it is above, held at 0 and 15. Because the present code is always read at its own wake, the
code settles into a one-step cycle around VREF, so V_GS alternates between the two codes that bracket it.

The interval is a localparam with its reason in the RTL. It keeps every wake out of the sign-off benches,
which end within about 150 us of EN.

The pending code reaches the DAC only at a select edge, the rising edge at which a different channel is
taken and every CH_EN falls. No channel that is on and settled sees its hold code move. A select edge
that falls inside a wake leaves the code alone, so that the wake reads the code that it started with, and
the step then waits for the next select edge. If SEL never changes, the code never changes.

## Select

SEL is registered at the rising edge into a 2-bit register and decoded from it. A falling-edge copy of
the decoded one-hot is ANDed with it to form CH_EN, so a new channel's enable rises half a clock after
the sampling edge and a glitch of the decoder meets a low copy. No SEL timing can turn two channels on.

The select edge that applies a step is found by comparing SEL itself with the registered select, so the
code's application, unlike the enables, relies on SEL's 100 ns setup time. A SEL that changes inside the
setup window with a step pending can apply the step, in part or whole, to a channel that stays on. The
next select edge or wake puts it right.

## Logic bench

`make logic` runs tb/trugate_ctrl_tb.sv in Icarus through tb/logic.py, which prints `failures`,
`unknown_outputs` and `calibration_clocks`. Besides the search, the reset points and the select
sequence, the testbench holds every output against a reference model at both clock edges, and checks:

- tracking against a comparator threshold that drifts up past 15 and down below 0, while a walker
  changes SEL at pseudo-random dwells (fixed seed), some of them longer than the wake interval
- tracking against a comparator that is right only from 15.5 to 16.5 us after CMP_EN rises
- SEL changed 2 ns, 100 ps and 1 ps before and after the sampling edge, exactly on it, and in short
  glitches across it: one CH_EN at most, none until half a clock after a fall
- every code change after CAL_DONE at a rising edge, with every CH_EN low and the replica asleep, by one
  step, and followed by a new channel at the next falling edge
- loaded codes 8, 14, 0 and 15, with the trim inputs changed after the release
- EN dropped during and after a wake, and with a code loaded

## Flow

`make flow` runs flow/run_flow.py, which takes the RTL through the stock OpenROAD flow on sky130hd and
times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The
run on the RTL and constraints of commit 8704215 gave:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 96.1089 ns | 0.5846 ns |
| fast | 98.7562 ns | 0.1083 ns |

The design was routed with 0 violations, in 266 standard cells with 39 flip-flops. The trim inputs are
constrained like SEL.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| A calibration to code 9 returned code 0 in the logic bench | The previous run's late comparator answer arrived last when the model's delay was shortened | The testbench waits out the old delay before it changes it |
| A glitch test counted REP_EN rises from before the glitch | Records kept across the glitch | Records cleared at the glitch |
| `before` rejected as an identifier | It is a SystemVerilog keyword | Renamed |
| The logic's outputs stayed at 0 in ngspice | ngspice does not expand `$ROOT` in the d_cosim arguments, and a missing image is only a warning | The sign-off tool links the image into each run folder; every calibrated bench checks that CAL_DONE rose |
| A second `tran` in one ngspice session did not rerun the Verilog | d_cosim starts Icarus once | One transient per bench |
| The synchronizer's constant input produced a tie cell | A flop fed from 1'b1 | The first stage samples EN itself |
| The tracking code stepped up against a threshold below 0 | The testbench's comparator compared the 4-bit code with an int, which Verilog does as unsigned, so -1 read as the largest number | The comparison is made on two ints |
| vvp stopped with a segmentation fault at the first loaded-code test | An assignment pattern passed straight to a dynamic-array argument of a task | Named arrays |
| The drifting threshold ended before the code reached 0 or 15 | Select walks longer than a wake interval skip that interval's step | Longer threshold lists; the end codes are checked |
