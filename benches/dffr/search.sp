%header
.include "%netlist"
%instance
vvdd vdd 0 %vdd
vvss vss 0 0
vreset_b reset_b 0 %vdd
vclk clk 0 pulse(0 %vdd %clock_delay %ramp %ramp %clock_width %clock_period)
vd d 0 pulse(%d_first %d_second 0 %ramp %ramp %data_period %data_period)
cload q 0 %load

.control
set wr_singlescale
set wr_vecnames
let step = 0
let passing = %passing
let failing = %failing
let reference = 0
let running = 1
while running ne 0
  if step eq 0
    let x = %reference
  end
  if step eq 1
    let x = passing
  end
  if step eq 2
    let x = failing
  end
  if step ge 3
    let x = (passing + failing) / 2
  end

  * data edge at x ps from the clock
  let delay = %data_delay
  let width = %data_width
  alter @vd[pulse] = [ %d_first %d_second $&delay %ramp %ramp $&width %data_period ]
  tran %print_step %stop 0 %max_step
  wrdata step_$&step v(clk) v(d) v(q)

  * a failed meas keeps the value set here
  let tclk = 1
  let tq = 1
  let qend = %q_failing
  meas tran tclk when v(clk)=%half rise=2
  meas tran tq when v(q)=%half %q_direction=1 td=%window
  meas tran qend find v(q) at=%read_at
  let tcq = (tq - tclk) * 1e12
  if step eq 0
    let reference = tcq
  end
  let ok = (qend %q_test %half) and (tcq gt 0) and (tcq lt %window_ps) and (tcq le reference * %push_limit)
  echo %tag step $&step $&x $&tcq $&qend $&ok

  * ends first, then the bisection
  if step eq 0
    if ok eq 0
      let running = 0
    end
  end
  if step eq 1
    if ok eq 0
      let running = 0
    end
  end
  if step eq 2
    if ok eq 1
      let running = 0
    end
  end
  if step ge 3
    if ok eq 1
      let passing = x
    else
      let failing = x
    end
  end
  if step ge 2
    let tolerance = %stop_share * abs(passing)
    if tolerance gt %stop_ps
      let tolerance = %stop_ps
    end
    if tolerance lt %floor_ps
      let tolerance = %floor_ps
    end
    if abs(failing - passing) lt tolerance
      let running = 0
    end
    if step ge %last_step
      let running = 0
    end
  end
  let step = step + 1
  destroy all
end
echo %tag done $&step $&passing $&failing
quit
.endc
.end
