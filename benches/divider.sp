* Feedback divider bench

* supplies, the divider on its own source for its current
Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* differential clock, real edges into inverter pairs sized like the oscillator's buffers
Vsource_p source_p 0 pulse(0 {vdd} 0 10p 10p 67p 154p)
Vsource_n source_n 0 pulse({vdd} 0 0 10p 10p 67p 154p)
Rsource_p source_p gate_p 200
Rsource_n source_n gate_n 200
Npre_pp pre_n gate_p vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Npre_pn pre_n gate_p 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Npre_np pre_p gate_n vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Npre_nn pre_p gate_n 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nbuf_pp clk_p pre_n vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nbuf_pn clk_p pre_n 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nbuf_np clk_n pre_p vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nbuf_nn clk_n pre_p 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Cpre_p pre_p 0 {0.15f*wire_scale}
Cpre_n pre_n 0 {0.15f*wire_scale}
Cclk_p clk_p 0 {1f*wire_scale}
Cclk_n clk_n 0 {1f*wire_scale}

* program pins through resistors, set by the sweep below
Vp0 pin_p0 0 0
Vp1 pin_p1 0 0
Vp2 pin_p2 0 0
Vs0 pin_s0 0 0
Vs1 pin_s1 0 0
Rp0 pin_p0 p0 1k
Rp1 pin_p1 p1 1k
Rp2 pin_p2 p2 1k
Rs0 pin_s0 s0 1k
Rs1 pin_s1 s1 1k

* reset released at 0.3 ns
Vreset pin_rstb 0 pwl(0 0 0.3n 0 0.32n {vdd})
Rreset pin_rstb rstb 1k

Xdut vdd_divider 0 clk_p clk_n p0 p1 p2 s0 s1 rstb div divider

* PFD-like load on div
Npfd_p pfd_in div vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Npfd_n pfd_in div 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Cdiv div 0 {1f*wire_scale}
Cpfd_in pfd_in 0 {0.15f*wire_scale}
Cpins p0 0 {1f*wire_scale}
Crstb rstb 0 {1f*wire_scale}

* start the prescaler off its symmetric point
.ic v(xdut.xprescaler.q1_p)=0 v(xdut.xprescaler.q2_p)=0

.control
set noaskquit
option method=trap
save v(div) v(xdut.mc) v(xdut.prescaled) v(clk_p) v(rstb) i(vdivider)
let supply = @vsupply[dc]
let half = supply/2
let f_max = 0
let slack_last = 0
let ladder_fail = 0

* Run every N at each frequency of the ladder, up to the first miscount.
* Each run starts from reset and checks the three div periods after the first, which follows
* the reset state rather than the pins.
* mc slack: the time from the static mc crossing vdd/2 to the clk_p rising edge that must
* sample it, two input periods after the edge that launched the prescaler's output.
* The retiming flip-flop's own setup time is not subtracted.
foreach freq 3.25e9 5.0e9 6.5e9 7.8e9 8.4e9 9.0e9 9.6e9
  if ladder_fail = 0
    let period = 1/$freq
    let edge = 10e-12
    let high = period/2 - edge
    alter @vsource_p[pulse] = [ 0 $&supply 0 $&edge $&edge $&high $&period ]
    alter @vsource_n[pulse] = [ $&supply 0 0 $&edge $&edge $&high $&period ]
    let freq_fail = 0
    let slack_freq = 1e9
    foreach n 26 13 14 15 16 17 18 19 20 21 22 23 24 25
      if freq_fail = 0

        * set the pins for N = 4P + S
        let p = floor($n/4)
        let s = $n - 4*p
        let level = supply*(p - 2*floor(p/2))
        alter vp0 dc = $&level
        let level = supply*(floor(p/2) - 2*floor(p/4))
        alter vp1 dc = $&level
        let level = supply*floor(p/4)
        alter vp2 dc = $&level
        let level = supply*(s - 2*floor(s/2))
        alter vs0 dc = $&level
        let level = supply*floor(s/2)
        alter vs1 dc = $&level

        * run to four periods past the first div edge
        let tstop = 0.3e-9 + (12 + 4.1*$n)*period
        let tmax = period/50
        * Start from zero with uic, because the operating point of the
        * bistable latches does not converge at ss, -40 C.
        tran $&tmax $&tstop 0 $&tmax uic

        * count div rising edges
        let above = v(div) gt half
        let points = length(above)
        let rising = (above[1,points-1] gt above[0,points-2])
        let edges = floor(mean(rising)*(points-1) + 0.5)
        let good = 0
        if edges ge 5
          meas tran t_first when v(div)=$&half rise=1
          meas tran t_prev when v(div)=$&half rise=2
          let k = 3
          while k le 5
            meas tran t_next when v(div)=$&half rise=$&k
            let cycles = (t_next - t_prev)/period
            if abs(cycles - $n) lt 0.5
              let good = good + 1
            end
            let t_prev = t_next
            let k = k + 1
          end
        end
        if good ne 3
          let freq_fail = 1
          echo "divider: $freq Hz N $n miscounts, $&edges div edges, $&good of 3 periods right"
        else
          echo "divider: $freq Hz N $n counts right"
        end

        * modulus-control slack at every mc change after the first div edge
        if good eq 3
          meas tran t_clock when v(clk_p)=$&half rise=1 td=0.2n
          let mc_above = v(xdut.mc) gt half
          let mc_changes = (mc_above[1,points-1] ne mc_above[0,points-2])
          let late = time[1,points-1] gt t_first
          let total = floor(mean(mc_changes)*(points-1) + 0.5)
          let skip = floor(mean(mc_changes*(1-late))*(points-1) + 0.5)
          let out_above = v(xdut.prescaled) gt half
          let out_rising = (out_above[1,points-1] gt out_above[0,points-2])
          let j = skip + 1
          while j le total
            meas tran t_mc when v(xdut.mc)=$&half cross=$&j
            let before = time[1,points-1] lt t_mc
            let launches = floor(mean(out_rising*before)*(points-1) + 0.5)
            meas tran t_out when v(xdut.prescaled)=$&half rise=$&launches
            let launch = t_clock + floor((t_out - t_clock)/period)*period
            let slack = launch + 2*period - t_mc
            if slack lt slack_freq
              let slack_freq = slack
            end
            let j = j + 1
          end
        end

        * supply current, reset latency and div width at 6.5 GHz, N = 26
        if ($freq eq 6.5e9) and ($n eq 26) and (good eq 3)
          meas tran t_release when v(rstb)=$&half rise=1
          meas tran t_fall when v(div)=$&half fall=2
          meas tran t_second when v(div)=$&half rise=2
          meas tran t_fifth when v(div)=$&half rise=5
          meas tran current avg i(vdivider) from=$&t_second to=$&t_fifth
          let divider_current_ma = -1e3*current
          let latency_cycles = (t_first - t_release)/period
          let div_width_ps = 1e12*(t_fall - t_second)
          print divider_current_ma latency_cycles div_width_ps
        end
      end
    end
    if freq_fail = 0
      let f_max = $freq
      if $freq le 7.8e9
        let slack_last = slack_freq
      end
      echo "divider: $freq Hz passes, worst mc slack $&slack_freq s"
    else
      let ladder_fail = 1
    end
  end
end

* report, with the mc slack at 7.8 GHz or the last frequency below it that passed
let f_max_ghz = f_max/1e9
let mc_slack_ps = slack_last*1e12
print f_max_ghz mc_slack_ps
.endc
.end
