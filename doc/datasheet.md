# nascent-gain preamplifier datasheet

nascent-gain is a fixed-gain, low-noise differential preamplifier for an eddy-current sensor chip on IHP SG13G2. It amplifies by 4 V/V without feedback, because two cascaded npn13G2 differential pairs each have diode-connected loads that carry exactly half of each collector current, while sg13_hv PMOS bleed sources supply the other half. A scaled dummy of the second pair senses that pair's base current, and long-channel PMOS mirrors return it to the first pair's outputs, so the second stage draws no net current from the first. The input noise stays below 2 nV/rtHz at 100 kHz.

At every power-up the IP trims its own input offset. An input shunt shorts the inputs, and a successive-approximation controller (`cal_ctrl`, 1.2 V logic) searches a 6-bit PMOS current-steering trim DAC through a StrongARM comparator. It searches a second time with the comparator's inputs swapped and applies the rounded average of the two codes, so that the comparator's own offset cancels. The analog part shares a 3.3 V rail with the sensor's digital logic.

## Block diagram

```
          50R  +------------------------------ gain_core -------------------------------+
 inp_src -/\/\-+ inp --[ S1: 20+20 units ]--ap/an--[ S2: 16+16 units ]- outp/outn -----+--> 1 pF each
 inn_src -/\/\-+ inn      diodes 10+10        |        diodes 8+8          |           |
       shunt --+          bleeds (vbpf)       |        bleeds (vbpf)       |           |
                          clamps, trim DAC    +-- dummy D (4+4) -> sense Q7/Q8         |
                          return mirrors <- PMOS-shifted inputs <- Q7/Q8 bases         |
               +-----------------------------------------------------------------------+
  outp/outn -> swap -> preamplifier and StrongARM comparator -> level_down -> cmp
  code0..5, shunt, swap, cmp_clk (1.2 V) -> level_up x9 -> trim DAC, shunt, swap, comparator clock
  iref (50 uA) -> bias -> vbnf (tails), vbc (cascodes), vbpf (bleeds and DAC, filtered), vclamp
```

The `preamp` subcircuit contains the gain core, the bias, the trim DAC, the input shunt, the comparator with its input swap, and the level shifters in both directions. The controller `cal_ctrl` is separate synthesisable logic in the 1.2 V domain, which you connect to the logic pins.

## Pins

These are the ports of the `preamp` subcircuit, in order.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| `vcc` | supply | 3.3 V | Analog supply of the amplifier, the comparator and the high side of the level shifters |
| `gnd` | supply | ground | Ground of both domains |
| `vddl` | supply | 1.2 V | Logic supply of the level shifters' low side |
| `inp` | input | analog | Positive input, driven through the 50 ohm source of its leg |
| `inn` | input | analog | Negative input, driven through the 50 ohm source of its leg |
| `outp` | output | analog | Positive output, for a load of 1 pF |
| `outn` | output | analog | Negative output, for a load of 1 pF |
| `iref` | input | analog | Reference current of 50 uA flowing into the pin from a source at `vcc`. It sets every bias current. |
| `code0` to `code5` | input | 1.2 V logic | Trim code, `code0` the least significant bit. Code c steers c trim units to the first stage's positive side and 63 - c to its negative side. |
| `shunt` | input | 1.2 V logic | High closes the input shunt, which shorts `inp` to `inn`, and bypasses the bias filters |
| `swap` | input | 1.2 V logic | High crosses the comparator's inputs and moves the half-size trim unit, for the second search |
| `cmp_clk` | input | 1.2 V logic | Comparator clock. The comparator decides while it is high and precharges while it is low. |
| `cmp` | output | 1.2 V logic | Comparator result, held until the next decision. It is high when `outp` is above `outn` by more than the comparator's trip point, with `swap` low. |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Analog supply `vcc` | 3.15 | 3.3 | 3.45 | V |
| Logic supply `vddl` | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 105 | C |
| Input common mode | | `vcc` - 0.85 | | V |
| Source impedance, each leg | | 50 | | ohm |
| Load, each output to ground | | 1 | | pF |
| Controller clock | | 10 | | MHz |
| Reference current into `iref` | | 50 | | uA |
| Earliest start after the supplies and `iref` are valid | 1 | | | us |

The input common mode sits one VBE below the supply, as the sensor delivers it. The start pulse may have any width, because the controller responds only to its rising edge.

The sign-off corners combine these limits as follows. Rows that depend on temperature are also run at -20, 27 and 105 C at each corner.

| Corner | Process | `vcc` | `vddl` | Temperature | Resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 3.15 V | 1.08 V | -20 C | wcs |
| fast_hot | ff | 3.45 V | 1.32 V | 105 C | bcs |

### Netlists of the figures

The gain core is drawn, and every bench simulates it from its extraction. The other blocks stay schematic, and every bench simulates them with estimated wire loads. Each such block has a table of route lengths in `ip/wire_loads`, one length for each signal net, ports included, and `make loads` writes a copy of the block with a grounded capacitor of 0.1 fF for each micrometre of Metal2. The supply nets carry no estimate. The route lengths between the blocks follow the floorplan in the table of the top level, which takes the gain core's pin positions from its GDS. The shunt sits between the core's input pins below it, the trim DAC below its left half, the bias block along its left edge, the swap, the comparator and the output pins along its right edge, and the level shifters below its right half by the logic pins. The estimate of 0.1 fF/um is a floor, since a neighbouring line adds about 0.08 fF/um more, and a scratch run with every estimate doubled changed no row (Design review, finding R51).

| Block | Simulated from | Wiring |
|---|---|---|
| `gain_core` | extracted layout | extracted capacitance, and the wiring resistors of its input, emitter and load nets |
| `bias` | schematic | 675 um of estimated routes, 67.5 fF |
| `trim_dac` | schematic | 902 um, 90.2 fF |
| `shunt` | schematic | 500 um, 50.0 fF |
| `swap` | schematic | 70 um, 7.0 fF |
| `comparator` | schematic | 320 um, 32.0 fF |
| `level_up`, each of nine | schematic | 96 um, 9.6 fF |
| `level_down` | schematic | 15 um, 1.5 fF |
| `preamp`, routes between the blocks | schematic | 8,415 um, 841.5 fF |

## Electrical characteristics

Every figure in this section comes from the `signoff run signoff/preamp.toml` of one clean-clone run of `bash .ci/run` on commit 1fc7519, with the limits of the specification and of the design's own sign-off rows. The gain core is simulated from its extracted layout (capacitance, with the wiring resistance of its input, emitter and load nets added by `make extract`, self-heating off as in the schematic), and every other block from its schematic with its estimated wire loads. Rows marked "schematic" use blocks that contain no part of the gain core. The typical column gives the tt corner at 27 C. For rows over mismatch, it gives the median of the 10 fixed seeds at tt, and the minimum and maximum cover all 30 seeds.

### Amplifier

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Differential gain at 100 kHz | trim held at code 32, every corner at -20, 27 and 105 C | 3.987 | 3.996 | 4.005 | V/V | 3.8 to 4.2 | extracted core |
| Gain after calibration | 1 mV input steps, whole circuit with `cal_ctrl`, 10 seeds at each corner | 3.951 | 3.997 | 4.094 | V/V | 3.8 to 4.2 | extracted core |
| Gain of a 100 kHz tone after the circuit's own calibration | whole circuit from a supply ramp, each corner | 4.006 | 4.021 | 4.028 | V/V | 3.8 to 4.2 | extracted core |
| Bandwidth, -3 dB | trim held at code 32, every corner at -20, 27 and 105 C | 577 | 710 | 818 | MHz | printed only | extracted core |
| Gain change from -20 to 105 C | tt | | 0.279 | | % | at most 0.5, stretch | extracted core |
| THD at 100 kHz | 20 mVpp differential output, transient | -56.2 | -52.9 | -50.8 | dB | at most -40 | extracted core |
| THD at 1 MHz | 20 mVpp differential output, transient | -56.3 | -52.9 | -50.8 | dB | at most -34, stretch | extracted core |
| Input-referred noise at 100 kHz | trim at code 32, source resistors noiseless, every corner at -20, 27 and 105 C | 1.02 | 1.24 | 1.61 | nV/rtHz | at most 2.0, and 1.8 as own margin | extracted core |
| Input-referred noise at 100 kHz, calibrated code | each seed at the code its search finds, 10 seeds at each corner and temperature | 1.02 | 1.25 | 1.62 | nV/rtHz | at most 2.0, and 1.8 as own margin | extracted core |
| Input-referred noise at 100 kHz, trim at code 0 | every corner at -20, 27 and 105 C | 1.14 | 1.35 | 1.73 | nV/rtHz | at most 2.0 | extracted core |
| Supply rejection of `vcc` at 1 MHz, input-referred | 10 seeds at each corner | 84.0 | 94.6 | 105.7 | dB | at least 46 | extracted core |
| Power, both supplies | tt, 3.3 V, amplifying after calibration | | 17.55 | | mW | at most 26 | extracted core |

### Offset and calibration

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Input offset after calibration | 10 seeds at each corner | 0.003 | 0.069 | 0.201 | mV | at most 0.5 | extracted core |
| Input offset before calibration | 10 seeds at each corner, trim at code 32 | 0.28 | 0.76 | 3.29 | mV | printed only | extracted core |
| Offset left after calibration | 10 seeds at each corner | 0.022 | 0.29 | 0.77 | LSB | printed only | extracted core |
| Input offset after calibration under a sensor signal | +2.5 mV and -2.5 mV of EMF during the search, each corner | 0.106 | 0.122 | 0.152 | mV | at most 0.5 | extracted core |
| Calibration time, start edge to `done` | every corner | 27 | 27 | 27 | cycles | at most 40 | extracted core |
| Calibration time of a restart after `done` | 20 ns start pulse, every corner | 27 | 27 | 27 | cycles | at most 40 | extracted core |
| Comparator input offset, one sigma | 10 seeds at each corner | 1.16 | 1.24 | 1.43 | mV | at most 2 | schematic |
| Comparator decision time | 0.1 mV beyond the trip point, clock edge to output | 7.76 | 7.76 | 8.38 | ns | at most 40 | schematic |
| Comparator path from the logic clock to `cmp` | 0.1 mV beyond the trip point, through both level shifters, every corner at -20, 27 and 105 C | 8.98 | 13.09 | 21.06 | ns | at most 25, own row | schematic |
| Input shunt on-resistance | each corner | 1.80 | 1.92 | 2.20 | ohm | at most 6 | schematic |
| Level shifter delay into the shunt switch | each corner | 9.00 | 9.21 | 11.42 | ns | at most 15 | schematic |

### Device stress and internal margins

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Largest VCE of any npn13G2 | operating point and 100 mV and 300 mV differential overdrive of both signs, at the simulator's own time points, each corner | 1.247 | 1.266 | 1.274 | V | at most 1.6 | extracted core |
| Largest VCE from the supply ramp through calibration | at the simulator's own time points, each corner | 0.951 | 1.005 | 1.041 | V | at most 1.6 | extracted core |
| Largest VGS, VDS or VGD of any sg13_hv device from the supply ramp through calibration | at the simulator's own time points, each corner | 3.185 | 3.341 | 3.498 | V | at most 3.6, own row | extracted core |
| Smallest VCE of the dummy pair | every corner at -20, 27 and 105 C | 0.406 | 0.555 | 0.634 | V | at least 0.3 | extracted core |
| Smallest VSD of the return-mirror inputs | every corner at -20, 27 and 105 C | 0.182 | 0.219 | 0.295 | V | at least 0.1 | extracted core |
| Drop across the bias filters, vbp - vbpf and vbn - vbnf | operating point, every corner at -20, 27 and 105 C | 0.002 | 0.049 | 15.3 | uV | at most 100 | extracted core |
| Peak loop gain of the base-current compensation | 1 kHz to 10 GHz, each corner | -24.47 | -24.34 | -24.19 | dB | at most -10 | extracted core |

## Calibration

Calibration starts on the rising edge of `start` and ends when `done` rises. While it runs, the shunt holds the inputs together, so the sensor signal does not enter the trim. The runs above show 27 cycles of the 10 MHz clock from the start edge to `done` at every corner, both for a first start that spans three clock edges and for a restart of 20 ns. A new start during a calibration restarts it, and `done` reads low from the new start edge until the new calibration ends.

`cal_ctrl` takes these steps, counted in rising clock edges after the start edge.

| Clock edges | Step | Cycles |
|---|---|---|
| 1 to 2 | The start edge sets a capture flop, which a two-flop synchroniser passes to the clock domain. | 2 |
| 3 to 4 | The controller is cleared. The shunt closes, the code is set to 32 and `swap` is low. | 2 |
| 5 to 11 | The bias filters charge through their bypass switches while the shunt is closed. At slow_cold, with a start at the earliest allowed time, they are still settling during the first search, so its code can differ from that of a later calibration of the same part. The comparator clock is enabled at edge 11. | 7 |
| 12 to 17 | First search, one bit at each edge. The comparator decides in the low half of each clock cycle, and its result is taken at the next rising edge. At edge 17 the first code is kept, the code returns to 32 and `swap` rises. | 6 |
| 18 to 19 | The swapped inputs settle. The comparator clock is enabled again at edge 19. | 2 |
| 20 to 25 | Second search, with the comparator's result inverted. | 6 |
| 26 | The rounded average of the two codes is applied and `swap` falls. | 1 |
| 27 | The shunt opens and `done` rises, unless the two codes sit at opposite ends of the range. | 1 |
| Total | | 27 |

```
edge    S  1  2  3  4  5  6  7  8  9  10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
start   /‾\_________________________________________________________________________________
shunt   _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__
code    xxxxxxxxxX==========================X==X==X==X==X==X========X==X==X==X==X==X==X=====
swap    ___________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
cmp_clk __________________________________|‾_|‾_|‾_|‾_|‾_|‾_______|‾_|‾_|‾_|‾_|‾_|‾_________
done    _________________________________________________________________________________/‾‾
```

S marks the start edge and X a change of the code. The controller's outputs are undefined before the first start, so the comparator may be clocked from power-up until then. After the first start it is clocked only during the two searches, so it draws no switching current while you amplify.

A comparator stuck high or low ends one search at code 0 and the other at code 63. When the two codes sit at these opposite ends, `done` stays low after the last step until your next start, while the shunt opens and the rounded average, code 32, is applied as in any calibration. An amplifier offset beyond the trim range drives both searches to the same end and still ends with `done` high. Treat a `done` that stays low after the sequence as a failed calibration.

### Controller verification

`cal_ctrl` is checked by its own Icarus testbench and taken through the kit's stock OpenROAD flow. The testbench surrounds the controller with a behavioural amplifier and comparator and works out each expected code independently. Its 52 cases cover amplifier offsets of both signs and one beyond the trim range, comparator offsets and noise from a fixed seed, a comparator stuck high and one stuck low, start pulses from 1 ns to 5 us, a start during calibration, a restart after `done`, and a first start from an unknown state. The reset test starts the controller from an unknown state and fails on any unknown output from the fourth clock edge after the start pulse through the calibration. Both build the controller with the kit's Verilog models of the two cells it instantiates, the inverter and the clock-gating cell. The flow times the preset and clear arcs of the flip-flops in every stage and in its final timing, and it names the corner of each slack that it gives.

| Check | Result | Limit |
|---|---|---|
| Testbench failures (row logic_bench) | 0 of 52 cases | 0 |
| Unknown output bits after the start (row logic_reset) | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (row logic_setup) | 8.425 ns, slow corner | at least 0 |
| Worst hold slack, slow and fast corners, 5% derate (row logic_hold) | 0.114 ns, fast corner | at least 0 |
| Setup slack of the clock gate's enable | 49.065 ns, slow corner | printed only |
| Hold slack of the clock gate's enable | 50.017 ns, fast corner | printed only |
| Hold slack of the paths through the capture flop's clear arc | 0.413 ns, fast corner | printed only |
| Detailed-route violations (row logic_route) | 0 | 0 |

These figures come from the same CI run, and the corner beside each slack is the one that the flow names. The worst setup and hold slacks cover the clock gate and the clear arc too. The routed block holds 32 flip-flops and the clock-gating cell on a die of 139.7 um by 139.7 um.

## Using the IP in your own deck

Load the kit's models for your corner, include the block netlists, and then include the top level. The sign-off runs use the following lines at tt. Replace `/opt/pdk` with your `$PDK_ROOT`, and use the kit's start-up file so that the OSDI models are loaded.

```
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

.param vdd=3.3 vlogic=1.2
.include build/pex/gain_core.spice
.include build/loaded/bias.spice
.include build/loaded/trim_dac.spice
.include build/loaded/shunt.spice
.include build/loaded/swap.spice
.include build/loaded/comparator.spice
.include build/loaded/level_down.spice
.include build/loaded/level_up.spice
.include build/loaded/preamp.spice
```

`build/pex/gain_core.spice` is the extracted gain core, which `make extract` writes, and `build/loaded` holds the other blocks with their estimated wire loads, which `make loads` writes. Include `ip/gain_core.spice` instead to simulate the core's schematic, and the files in `ip/` for the blocks without wire loads. Then feed the supplies and the reference current, instantiate the IP and load each output with its next stage.

```
Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Iref vcc iref 50u
Xdut vcc 0 vddl inp inn outp outn iref code0 code1 code2 code3 code4 code5 shunt swap cmp_clk cmp preamp
Cloadp outp 0 1p
Cloadn outn 0 1p
```

The logic pins take 1.2 V levels. To hold a code, drive `code0` to `code5` from sources and tie `shunt`, `swap` and `cmp_clk` low. To calibrate, connect `cal_ctrl` as the benches do through the d_cosim harness `benches/cal_ctrl_cosim.spice`, with the controller built by `make build`, a 10 MHz clock with real edges, and a start pulse. The harness drives every output that Icarus holds unknown, as all of them are before the first start, at the level `undefined_level`. At mid-rail the comparator's level shifter reads the unknown comparator clock as high, so the comparator is clocked from the supply ramp on, and the power and chain benches run in that state. The calibrate and restart benches hold the unknown outputs low, the other state in which real flops power up, which gave the same code and the same offset after calibration to 0.01 uV in a run at tt and costs less than half the simulation time.

```
.param undefined_level={vlogic/2}
.include benches/cal_ctrl_cosim.spice
Xlogic vddl 0 clk start cmp code0 code1 code2 code3 code4 code5 shunt swap cmp_clk done cal_ctrl_cosim
```

| `cal_ctrl` port | Direction | Meaning |
|---|---|---|
| `clk` | input | 10 MHz clock |
| `start` | input | Starts a calibration on its rising edge |
| `cmp` | input | Comparator result from the IP |
| `code[5:0]` | output | Trim code to `code5` down to `code0` |
| `shunt`, `swap`, `cmp_clk` | output | Control of the IP's shunt, swap and comparator clock |
| `done` | output | High once the calibrated code is applied and the shunt is open. It stays low after a calibration whose two codes sit at opposite ends of the range. |

Run ngspice on one thread, and keep the default sparse solver for .noise, because KLU gives wrong noise results with this kit. Do not add a leakage option such as `.option rshunt` to help the operating point converge. It puts a resistor on every node, the MOS subcircuits' internal gate nodes included, and through the 4 Mohm bias filters those leak enough to move vbpf by about 1 mV and the gain by 1.4%. Give node guesses instead, as `benches/include/static.spice` does for every named net of the IP, with each level shifter in the state of its held input. Some idle nodes are held only by sub-threshold currents at -20 C, and without the guesses ngspice's gmin and source stepping can fail and fall back to a transient operating point, which leaves the bias filters charging. You can check an operating point through the filters, which carry no current at DC. `xdut.vbp` - `xdut.vbpf` stays under 1 uV at -20 and 27 C and under about 16 uV at 105 C, where junction leakage flows through the filter.

For transients of the whole circuit, the benches integrate with `.option method=gear reltol=1e-4`, and `.option reltol=1e-5` holds the static benches' operating points to the precision that the offset and gain figures need. Each whole-circuit deck stops 0.2 us after the supply ramp and resumes with `set xtrtol=7`, because ngspice lowers the truncation tolerance to 1 whenever XSPICE devices such as the d_cosim controller are present, and the ramp itself does not always converge at 7.

## Behavioural model

`model/preamp.va` describes the amplifier in Verilog-A for long records and for system simulation. `make model` compiles it with OpenVAF into `build/model/preamp.osdi`. The model writes each stage in currents. The pair splits its tail as tanh(Vin / 2 n VT), each diode load carries the smooth maximum of Ic - Ibleed and a small floor, and the diode voltage is n VT ln(Id / Is). The overload clamps are included, so the model stays defined through overload and clips near 0.78 Vpp of differential output as the transistors do. It also contains the base currents of both stages and the residual of the base-current compensation, the 50 ohm input network, one pole at each stage's output, the input offset, the trim DAC with its bit weights and half unit, and white input noise. It has no discrete-time operators, because ngspice's OSDI does not support them.

| Port | Meaning |
|---|---|
| `vcc`, `gnd` | Supply and ground |
| `inp`, `inn` | Inputs, each driven through its 50 ohm source |
| `outp`, `outn` | Outputs, each loaded with its 1 pF |
| `code` | Trim code as a voltage, 0 to 63 V, rounded to the nearest integer |
| `swap` | 0 V or 1 V, the position of the half-size trim unit |

The `model` bench takes every parameter from simulations of the blocks at its own corner, which are the operating points of both stages, the bleed and diode currents, beta, the diode units' Is and n, the clamps' law, the DAC's units and the input noise. It never fits the model to the transistors' gain. The model's gain is judged on its own as well as against the transistors. The input noise is the transistors' .noise figure copied in as a parameter, so the bench does not compare the model's noise with anything. It then compares the model with the transistors in the fixture of the `ac` bench. The bench writes the parameters to `model_parameters.txt` in its run folder, for example `build/signoff/preamp.sim.model/spec/model/tt/` after `signoff sim signoff/preamp.toml model --corner tt`. To use the model in your own deck, load the compiled model and copy the parameters of your corner into a model card.

```
.control
pre_osdi build/model/preamp.osdi
.endc

Vcode code 0 32
Vswap swap 0 0
Nmodel vcc 0 inp inn outp outn code swap preamp
.model preamp preamp_model first_tail=2.26e-3 first_bleed=4.11e-4 ...
```

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Gain at 100 kHz, model (row model_gain_value) | 3.9932 | 3.9938 | 3.9876 | 3.8 to 4.2 |
| Gain at 100 kHz, transistors | 3.9963 | 3.9953 | 3.9918 | |
| Gain error of the model (row model_gain) | 0.078% | 0.038% | 0.104% | at most 1% |
| Output at 100 mV differential DC input, model | 410.4 mV | 383.5 mV | 462.8 mV | |
| Output at 100 mV differential DC input, transistors | 412.8 mV | 386.4 mV | 460.5 mV | |

These figures come from the model bench of the same CI run, with the transistors' gain core from its extracted layout and its wiring resistors, which the model leaves out.

### Records made on the model

Three records run on the model alone, outside CI, with the parameters of the model bench at tt. Each is a small table in `doc/records/`, written by `tools/model_records.py`, and each says in its header that it comes from the model.

| Target | Record | Result |
|---|---|---|
| `make linearity` | THD against output amplitude at 100 kHz and 1 MHz | -52.1 dB at 20 mVpp (the transistors give -52.9 dB at tt in the CI run), -40 dB near 41 mVpp |
| `make spectrum` | 257 periods of the 100 kHz tone at 20 mVpp | third harmonic -52.5 dBc, second -62.5 dBc |
| `make calibration-statistics` | calibration over 1,000 mismatch draws from the kit's sigmas, with a comparator offset of 1.57 mV sigma | offset after calibration 0.081 mV sigma and 0.179 mV largest, no search clipped at code 0 or 63 |

The model's poles lie near 1 GHz and it has no pole at the first stage's input, so its THD at 1 MHz equals that at 100 kHz. The calibration record leaves out the mismatch of the dummy, the sense transistors and the mirrors, and the comparator's noise.

## Known limits

These rows and margins stay open in this revision.

- The wiring resistors take the kit's typical sheet and via resistances at every corner (Design review, finding R46). At the largest values of the process specification the input path would be 1.43 ohm a side instead of 1.056, an estimate from the wiring tool that no bench has simulated.
- The level shifters and the comparator's clocked and latch devices are sg13_hv devices that see the full rail, 0.15 V above the kit's 3.3 V rating at fast_hot (Design review, findings R8, R23 and R29). Read at the simulator's own time points from the supply ramp through a calibration, the largest voltage across any of them is 3.498 V at fast_hot in the same CI run, on a hold PMOS of the comparator's output latch, within the design's own limit of 3.6 V. The excess over the rail lasts a few nanoseconds at the clock edges, and their channels are at least 0.6 um (NMOS) or 0.5 um (PMOS) long.

The comparator clock `cmp_clk` comes from the kit's integrated clock-gating cell `sg13g2_lgcp_1`, which the kit's inverter feeds from `clk`. Its latch passes the enable while `clk` is high and holds it while `clk` is low, so the gated clock carries no partial pulse. The flow times the enable against the falling edge of `clk` from the cell's own setup and hold. What stays untimed is the entry of `start`. The start capture flop is clocked by `start` itself, which has no relation to `clk`, so no check covers its path into the two-flop synchroniser or the recovery and removal of its clear, and the synchroniser alone makes that entry safe. The clear comes from the synchroniser in the `clk` domain, and the flow times it through the flop's clear arc into the synchroniser and into `done`.

## Plots

The plots are drawn by `make datasheet` from the last sign-off run in `build/signoff/preamp` and from the model's linearity record. The plots in this revision come from the clean-clone CI run of commit 1fc7519 that the tables quote, and each names the bench and the netlists that made it in its bottom line. The calibration trace starts with the controller's outputs low, as the calibrate bench holds them before the first start.

### Gain against frequency

![Differential gain against frequency](datasheet_gain.png)

### THD against output amplitude

The Verilog-A model's sweeps at 100 kHz and 1 MHz, from the linearity record, are drawn beside the transistors' points at 20 mVpp from the same CI run.

![THD against differential output amplitude](datasheet_thd.png)

### Input noise against frequency

![Input-referred noise density against frequency](datasheet_noise.png)

### Calibration trace

The trace shows the power-up calibration at tt and 27 C, with no sensor EMF. The trace holds no shunt signal, so the shunt's closing is marked at the third clock edge after the start edge, where `cal_ctrl` closes it.

![Trim code and differential output during calibration](datasheet_calibration.png)

### Offset before and after calibration

![Input offset before and after calibration over 10 seeds at each corner](datasheet_offset.png)

### Layout of the gain core

![Layout of the gain core](gain_core_layout.png)
