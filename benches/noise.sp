noise: DSB noise figure at 5 MHz IF, an estimate from .noise
.include ../spice/lm_top.spice
.include include/control_hold.sp

* ESTIMATE
* ngspice has no periodic noise analysis, and its devices make no noise in a transient,
* so this figure is an estimate pieced together from three runs. A transient as in conv
* gives the conversion gain from the source emf (Gc). With the LO at zero the quad is
* static and balanced. The .noise run at 2.45 GHz refers the differential noise at the
* quad tails to the RF source emf, which gives F_rf with the 50 ohm source's own noise
* included. The .noise run at 5 MHz gives the output noise of the IF section (S_if),
* which the source's own noise hardly reaches through the 20 pF input capacitor (1.6 kohm at 5 MHz).
* Both sidebands are taken to convert with the same gain, so
*   F_dsb = F_rf + S_if / (2 * 4kT * 50 * Gc^2)
* The quad's own noise is counted in both runs, at the balanced point where it is
* largest, and noise folded down by the LO harmonics is left out.

* RF, 50 ohm
* .noise refuses an input source without an AC value, hence ac 1
vrf rf_src 0 dc 0 ac 1 sin(0 {arf} {frf})
rrf rf_src rf_in 50

.include include/harness.sp
xctl code4 code3 code2 code1 code0 half comp_clk pd 0 lo_start vddd 0 control_hold

.control
* CONVERSION GAIN
save v(if_out)
tran 20p 800n 0 20p
linearize v(if_out)

* 5 MHz bin over the last 200 ns, as the conv post-processing takes it
let last = length(time) - 2
let first = last - 9999
let window_t = time[first,last]
let window_v = v(if_out)[first,last]
let if_cos = mean(window_v*cos(2*pi*5e6*window_t))
let if_sin = mean(window_v*sin(2*pi*5e6*window_t))
let if_amplitude = 2*sqrt(if_cos^2 + if_sin^2)
let gain_db = 20*log10(if_amplitude/3.162e-3)
let gain_emf = if_amplitude/(2*3.162e-3)
print gain_db
set gain_emf = "$&gain_emf"

* LO STOPPED
* The transient's save list would leave op and .noise with no vectors, so drop it
delete all
alter @vlo[sin] = [ 0 0 2.445e9 ]
op
let lo_amplitude_v = @vlo[sin][1]
let lo_gate_p_v = v(xtop.lo_p_g)
let lo_gate_n_v = v(xtop.lo_n_g)
print lo_amplitude_v lo_gate_p_v lo_gate_n_v

* kT from the load resistor, because the .temp card is not visible in .control
let temp_c = @rload[temp]
let kt = boltz*(temp_c - kelvin)
print temp_c
set kt = "$&kt"

* RF NOISE AT THE QUAD TAILS
noise v(xtop.xcore.ip, xtop.xcore.in) vrf lin 1 2.45g 2.45g
set rf_noise = "$&inoise_spectrum"

* IF NOISE
* The summary point (the last 1) makes .noise keep one vector for each device and one
* for each of its noise generators.
noise v(if_out) vrf lin 1 5e6 5e6 1
set if_noise = "$&onoise_spectrum"

* LARGEST CONTRIBUTORS
* ngspice runs backquoted text in the shell, which lists the device totals from the
* written plot: a kit transistor's name ends in its model, and a resistor's has no
* _thermal or _1overf suffix. The generators under each device are left out.
set filetype=ascii
write noise_if.raw
let rank_nv = vector(5)*0
set rank1 = none
set rank2 = none
set rank3 = none
set rank4 = none
set rank5 = none
foreach device `cut -s -f3 noise_if.raw | grep -x -e 'onoise.*__[a-z0-9_]*'` `cut -s -f3 noise_if.raw | grep -e '^onoise_r' | grep -v -e '_thermal' -e '_1overf'`
  let value_nv = $device*1e9
  if value_nv > rank_nv[4]
    let rank_nv[4] = value_nv
    set rank5 = $device
    if value_nv > rank_nv[3]
      let rank_nv[4] = rank_nv[3]
      let rank_nv[3] = value_nv
      set rank5 = $rank4
      set rank4 = $device
      if value_nv > rank_nv[2]
        let rank_nv[3] = rank_nv[2]
        let rank_nv[2] = value_nv
        set rank4 = $rank3
        set rank3 = $device
        if value_nv > rank_nv[1]
          let rank_nv[2] = rank_nv[1]
          let rank_nv[1] = value_nv
          set rank3 = $rank2
          set rank2 = $device
          if value_nv > rank_nv[0]
            let rank_nv[1] = rank_nv[0]
            let rank_nv[0] = value_nv
            set rank2 = $rank1
            set rank1 = $device
          end
        end
      end
    end
  end
end

let share = 100*(rank_nv*1e-9)^2/$if_noise^2
let rank = 0
foreach device $rank1 $rank2 $rank3 $rank4 $rank5
  let device_nv = floor(100*rank_nv[rank] + 0.5)/100
  let device_share = floor(10*share[rank] + 0.5)/10
  let rank = rank + 1
  set instance = `echo $device | sed -e 's/^onoise[._]//' -e 's/^[mr][.]//' -e 's/[.]msky130_fd_pr__.*//' -e 's/[.]x0[.]r.*//'`
  echo "IF noise contributor $&rank: $instance, $&device_nv nV/rtHz, $&device_share % of the output noise power"
end

* NOISE FIGURE
let source_noise = 4*$kt*50
let f_rf = $rf_noise^2/source_noise
let f_if = $if_noise^2/(2*source_noise*$gain_emf^2)
let nf_rf_db = 10*log10(f_rf)
let if_noise_nv = $if_noise*1e9
let nf_dsb_db = 10*log10(f_rf + f_if)
print nf_rf_db if_noise_nv nf_dsb_db
.endc
.end
