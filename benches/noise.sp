* switching noise: supply current spike, delay and highest toggle rate of each CSL logic cell, and of sg13g2_inv_1 and sg13g2_nand2_1, each on its own VDD, driven by a like gate and loading one like gate and 2 fF

* spike_ua, delay_ps, delay_rise_ps, delay_fall_ps, input_slew_rise_ps, input_slew_fall_ps,
* output_slew_rise_ps, output_slew_fall_ps, the output's steepest slopes output_slope_rise_v_ns
* and output_slope_fall_v_ns, the supply's energy beyond its settled draw for each output
* edge energy_fj, level_low_v, level_high_v and max_rate_mhz are
* printed once for each cell, in the order csl_inv_1, csl_inv_2, csl_inv_4, csl_nand2_1,
* csl_nand3_1, csl_nor2_1, sg13g2_inv_1, sg13g2_nand2_1, and spike_ratio once for each of the
* six CSL cells. Rise and fall name the edge of the cell's output, for the input slews too.
* The toggle rate is the frequency of the square wave that drives the shaping stages, and so
* the drivers.
.param hold=40n ramp=100p rise=5n fall={rise+hold}
.csparam hold={hold}
.csparam rise={rise}
.csparam fall={fall}
.csparam ramp={ramp}
.csparam supply={vdd}

* Gear is used because the supply currents ring under the trapezoidal rule, as in group.sp.
* noopiter goes straight to gmin stepping, because plain Newton iteration fails on this
* operating point after its 100 iterations at every analysis.
.option method=gear reltol=1e-4 trtol=1 noopiter

* supplies: one for each cell under test, one for the biases, one for drivers and loads
vinv1 dinv1 0 {vdd}
vinv2 dinv2 0 {vdd}
vinv4 dinv4 0 {vdd}
vnand2 dnand2 0 {vdd}
vnand3 dnand3 0 {vdd}
vnor2 dnor2 0 {vdd}
vkinv dkinv 0 {vdd}
vknand2 dknand2 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* A csl_bias of its own for each CSL cell under test, so that one cell's kick on VBP does
* not move the current of another.
iinv1 vddb bninv1 10u
xbinv1 bninv1 bpinv1 vddb 0 csl_bias
iinv2 vddb bninv2 10u
xbinv2 bninv2 bpinv2 vddb 0 csl_bias
iinv4 vddb bninv4 10u
xbinv4 bninv4 bpinv4 vddb 0 csl_bias
inand2 vddb bnnand2 10u
xbnand2 bnnand2 bpnand2 vddb 0 csl_bias
inand3 vddb bnnand3 10u
xbnand3 bnnand3 bpnand3 vddb 0 csl_bias
inor2 vddb bnnor2 10u
xbnor2 bnnor2 bpnor2 vddb 0 csl_bias

* bias of the shaping stages, drivers, loads, held inputs and level chain
iload vddl bnload 10u
xbload bnload vbpl vddl 0 csl_bias

* CSL levels from a chain of like gates
xlevel1 0 high1 vbpl vddl 0 csl_inv_1
xlevel2 high1 low vbpl vddl 0 csl_inv_1
xlevel3 low high vbpl vddl 0 csl_inv_1

* One edge each way, later square waves: the input of each family, at CSL levels and at
* full swing. A shaping stage before each driver gives the driver an input of its own
* family, and the two inversions make a cell's output rise at the rising edge of vcsl or vkit.
vcsl csl 0 pulse(0 1 {rise} {ramp} {ramp} {hold-ramp} {2*hold})
vkit kit 0 pulse(0 1 {rise} {ramp} {ramp} {hold-ramp} {2*hold})
bin in 0 v = v(high) - (v(high) - v(low)) * v(csl)
bkin kin 0 v = {vdd} * (1 - v(kit))

* Every cell is driven by its family's inverter and loaded by another and 2 fF, so that all
* cells of a family see one input and one load.
xsinv1 in sinv1 vbpl vddl 0 csl_inv_1
xdinv1 sinv1 ainv1 vbpl vddl 0 csl_inv_1
xcinv1 ainv1 yinv1 bpinv1 dinv1 0 csl_inv_1
xlinv1 yinv1 zinv1 vbpl vddl 0 csl_inv_1
clinv1 yinv1 0 2f

xsinv2 in sinv2 vbpl vddl 0 csl_inv_1
xdinv2 sinv2 ainv2 vbpl vddl 0 csl_inv_1
xcinv2 ainv2 yinv2 bpinv2 dinv2 0 csl_inv_2
xlinv2 yinv2 zinv2 vbpl vddl 0 csl_inv_1
clinv2 yinv2 0 2f

xsinv4 in sinv4 vbpl vddl 0 csl_inv_1
xdinv4 sinv4 ainv4 vbpl vddl 0 csl_inv_1
xcinv4 ainv4 yinv4 bpinv4 dinv4 0 csl_inv_4
xlinv4 yinv4 zinv4 vbpl vddl 0 csl_inv_1
clinv4 yinv4 0 2f

* A NAND switches on A with its other inputs held high by a like gate, a NOR on A with B
* held low by one.
xhnand2 0 hnand2 vbpl vddl 0 csl_inv_1
xsnand2 in snand2 vbpl vddl 0 csl_inv_1
xdnand2 snand2 anand2 vbpl vddl 0 csl_inv_1
xcnand2 anand2 hnand2 ynand2 bpnand2 dnand2 0 csl_nand2_1
xlnand2 ynand2 znand2 vbpl vddl 0 csl_inv_1
clnand2 ynand2 0 2f

xhnand3 0 hnand3 vbpl vddl 0 csl_inv_1
xsnand3 in snand3 vbpl vddl 0 csl_inv_1
xdnand3 snand3 anand3 vbpl vddl 0 csl_inv_1
xcnand3 anand3 hnand3 hnand3 ynand3 bpnand3 dnand3 0 csl_nand3_1
xlnand3 ynand3 znand3 vbpl vddl 0 csl_inv_1
clnand3 ynand3 0 2f

xhnor2 high1 hnor2 vbpl vddl 0 csl_inv_1
xsnor2 in snor2 vbpl vddl 0 csl_inv_1
xdnor2 snor2 anor2 vbpl vddl 0 csl_inv_1
xcnor2 anor2 hnor2 ynor2 bpnor2 dnor2 0 csl_nor2_1
xlnor2 ynor2 znor2 vbpl vddl 0 csl_inv_1
clnor2 ynor2 0 2f

* kit cells at full swing
xskinv skinv kin vddl 0 sg13g2_inv_1
xdkinv akinv skinv vddl 0 sg13g2_inv_1
xckinv ykinv akinv dkinv 0 sg13g2_inv_1
xlkinv zkinv ykinv vddl 0 sg13g2_inv_1
clkinv ykinv 0 2f

xhknand2 hknand2 0 vddl 0 sg13g2_inv_1
xsknand2 sknand2 kin vddl 0 sg13g2_inv_1
xdknand2 aknand2 sknand2 vddl 0 sg13g2_inv_1
xcknand2 yknand2 aknand2 hknand2 dknand2 0 sg13g2_nand2_1
xlknand2 zknand2 yknand2 vddl 0 sg13g2_inv_1
clknand2 yknand2 0 2f

.control
set cells = ( inv1 inv2 inv4 nand2 nand3 nor2 kinv knand2 )
set names = ( csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1 sg13g2_inv_1 sg13g2_nand2_1 )

* Vectors made before the first analysis live in the constants plot and outlast every
* later analysis; those made after one are lost with its plot.
let index = 0
let spikes = vector(8) * 0
let limit = 0.45
let steps = 6
let periods = 3
let first_rate = vector(2) * 0
let first_rate[0] = 178e6
let first_rate[1] = 5.62e9
let first_cell = vector(2) * 0
let first_cell[1] = 6
let last_cell = vector(2) * 0
let last_cell[0] = 5
let last_cell[1] = 7
let held_rate = vector(8) * 0
let held_swing = vector(8) * 0
let failed_rate = vector(8) * 0
let failed_swing = vector(8) * 0
let family = 0
let step = 0
let rate = 0
let period = 0
let stop = fall + hold

tran 10p $&stop 0 2n

* meas avg misreads windows that hold few time points, so each mean is an integral over its span
let settle = 10n
let rise_to = fall
let rise_from = rise_to - settle
let fall_to = stop
let fall_from = fall_to - settle

* largest deviation of each supply from its settled value after each edge, in uA, and the
* supply's energy beyond its settled draw for each output edge, the mean of rise and fall
let energies = vector(8) * 0
foreach cell $cells
  let largest = 0
  let drawn = 0
  foreach edge rise fall
    let start = {$edge}
    let settle_to = {$edge}_to
    let settle_from = {$edge}_from
    meas tran settled_charge integ i(v{$cell}) from=$&settle_from to=$&settle_to
    let settled = settled_charge / settle
    meas tran top max i(v{$cell}) from=$&start to=$&settle_to
    meas tran bottom min i(v{$cell}) from=$&start to=$&settle_to
    let largest = max(largest, max(abs(top - settled), abs(bottom - settled)))
    meas tran edge_charge integ i(v{$cell}) from=$&start to=$&settle_to
    let drawn = drawn - (edge_charge - settled * (settle_to - start))
  end
  let spikes[index] = largest * 1e6
  let energies[index] = supply * drawn / 2 * 1e15
  let index = index + 1
end
let quieter = min(spikes[6], spikes[7])

* Delays run from input to output mid-swing and slews from 20% to 80%, all on the driver's
* settled levels for a CSL cell and on 0 and VDD for a kit cell.
let index = 0
foreach cell $cells
  let spike = spikes[index]
  let energy = energies[index]
  echo "spike_ua = $&spike"
  echo "energy_fj = $&energy"
  if index lt 6
    let ratio = quieter / spike
    echo "spike_ratio = $&ratio"
    meas tran low_area integ v(a{$cell}) from=$&rise_from to=$&rise_to
    meas tran high_area integ v(a{$cell}) from=$&fall_from to=$&fall_to
    let low = low_area / settle
    let high = high_area / settle
  else
    let low = 0
    let high = supply
  end
  let swing = high - low
  let middle = low + swing / 2
  let lower = low + swing * 0.2
  let upper = low + swing * 0.8
  meas tran rise_delay trig v(a{$cell}) val=$&middle fall=1 targ v(y{$cell}) val=$&middle rise=1
  meas tran fall_delay trig v(a{$cell}) val=$&middle rise=1 targ v(y{$cell}) val=$&middle fall=1
  meas tran rise_input trig v(a{$cell}) val=$&upper fall=1 targ v(a{$cell}) val=$&lower fall=1
  meas tran fall_input trig v(a{$cell}) val=$&lower rise=1 targ v(a{$cell}) val=$&upper rise=1
  meas tran rise_output trig v(y{$cell}) val=$&lower rise=1 targ v(y{$cell}) val=$&upper rise=1
  meas tran fall_output trig v(y{$cell}) val=$&upper fall=1 targ v(y{$cell}) val=$&lower fall=1
  let slope = deriv(v(y{$cell})) / 1e9
  meas tran rise_steepest max slope from=$&rise to=$&rise_to
  meas tran fall_steepest min slope from=$&fall to=$&fall_to
  let fall_steepest = -fall_steepest
  let delay = max(rise_delay, fall_delay) * 1e12
  let rise_delay = rise_delay * 1e12
  let fall_delay = fall_delay * 1e12
  let rise_input = rise_input * 1e12
  let fall_input = fall_input * 1e12
  let rise_output = rise_output * 1e12
  let fall_output = fall_output * 1e12
  echo "delay_ps = $&delay"
  echo "delay_rise_ps = $&rise_delay"
  echo "delay_fall_ps = $&fall_delay"
  echo "input_slew_rise_ps = $&rise_input"
  echo "input_slew_fall_ps = $&fall_input"
  echo "output_slew_rise_ps = $&rise_output"
  echo "output_slew_fall_ps = $&fall_output"
  echo "output_slope_rise_v_ns = $&rise_steepest"
  echo "output_slope_fall_v_ns = $&fall_steepest"
  echo "level_low_v = $&low"
  echo "level_high_v = $&high"
  let index = index + 1
end

* supply current and output of csl_inv_1 and sg13g2_inv_1 around the edge where their
* outputs rise, for tools/plot_noise.py
let count = length(time)
let first = mean(time lt (rise - 0.5n)) * count
let last = mean(time le (rise + 3.5n)) * count - 1
let edge_time = time[first,last]
let inv1_supply = i(vinv1)[first,last]
let inv1_output = v(yinv1)[first,last]
let kinv_supply = i(vkinv)[first,last]
let kinv_output = v(ykinv)[first,last]
setscale edge_time
set wr_singlescale
set wr_vecnames
wrdata noise_edge.txt inv1_supply inv1_output kinv_supply kinv_output

* Highest toggle rate. Each family runs alone, 3 periods of a square wave with the output
* swing taken over the last, at four rates a decade: the CSL cells from 178 MHz, the kit
* cells from 5.62 GHz, until all of its cells have failed. A last run of each family at the
* geometric mean of its cells' rates narrows the interval of every cell that it falls in,
* and the rate is interpolated on a log scale between the highest rate that holds 0.45 V
* and the lowest that does not. At tt, 27 C this lies within 2% of a sweep at 24 rates a
* decade. A cell that fails at the first rate of its family, or still holds at the last,
* ends the run with an error.

* These runs read no supply current, so they take the default tolerances and the
* trapezoidal rule; 16 time steps a period keep the sampled peaks close to the true ones.
option method=trap reltol=1e-3 trtol=7
alter @vcsl[pulse] = [ 0 0 0 1n 1n 1n 4n ]
alter @vkit[pulse] = [ 0 0 0 1n 1n 1n 4n ]
while step le steps
  if (step lt steps) & (mean(failed_rate eq 0) eq 0)
    let step = steps
  end
  if (step eq steps) & (mean(failed_rate eq 0) gt 0)
    let position = 1
    while failed_rate[position - 1] gt 0
      let position = position + 1
    end
    echo "Error: $names[$&position] still swings 0.45 V at the last rate of its family"
    quit 1
  end

  let family = 0
  foreach source csl kit
    let open = 0
    let log_sum = 0
    let index = first_cell[family]
    while index le last_cell[family]
      let open = open + (failed_rate[index] eq 0)
      if step eq steps
        let lower = ln(held_rate[index])
        let fraction = (held_swing[index] - limit) / (held_swing[index] - failed_swing[index])
        let log_sum = log_sum + lower + fraction * (ln(failed_rate[index]) - lower)
      end
      let index = index + 1
    end
    if step lt steps
      let rate = first_rate[family] * exp(ln(10) * step / 4)
    else
      let rate = exp(log_sum / (last_cell[family] - first_cell[family] + 1))
    end

    if (open gt 0) | (step eq steps)
      let period = 1 / rate
      let ramp_time = min(ramp, period / 10)
      let width = period / 2 - ramp_time
      let stop = periods * period
      let largest_step = period / 16
      alter @v{$source}[pulse] = [ 0 1 0 $&ramp_time $&ramp_time $&width $&period ]
      tran $&largest_step $&stop 0 $&largest_step
      alter @v{$source}[pulse] = [ 0 0 0 1n 1n 1n 4n ]

      let from = stop - period
      let index = 0
      foreach cell $cells
        let inside = (rate gt held_rate[index]) & ((failed_rate[index] eq 0) | (rate lt failed_rate[index]))
        if (index ge first_cell[family]) & (index le last_cell[family]) & inside
          meas tran top max v(y{$cell}) from=$&from to=$&stop
          meas tran bottom min v(y{$cell}) from=$&from to=$&stop
          let swing = top - bottom
          if swing ge limit
            let held_rate[index] = rate
            let held_swing[index] = swing
          else
            if step eq 0
              let position = index + 1
              let megahertz = rate / 1e6
              echo "Error: $names[$&position] swings $&swing V at $&megahertz MHz, the first rate of its family"
              quit 1
            end
            let failed_rate[index] = rate
            let failed_swing[index] = swing
          end
        end
        let index = index + 1
      end
    end
    let family = family + 1
  end
  let step = step + 1
end

let index = 0
foreach cell $cells
  let lower = ln(held_rate[index])
  let fraction = (held_swing[index] - limit) / (held_swing[index] - failed_swing[index])
  let rate = exp(lower + fraction * (ln(failed_rate[index]) - lower)) / 1e6
  echo "max_rate_mhz = $&rate"
  let index = index + 1
end
.endc
.end
