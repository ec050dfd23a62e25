Clock-stop detector alone, clock stopped low and high
*==============================================================================
* sleep_timer.sp    Sleep delay of qs_sleep after the last clock edge
*==============================================================================

.param per = 20n
.param tr  = 100p

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vdrv   vdrv   0 {vdd}

*------------------------------------------------------------------------------
* Clock through a kit buffer and the clock wire
*------------------------------------------------------------------------------
* Ten cycles at 50 MHz stopped low after a falling edge, a wake-up edge at
* 3.2 us, then four more cycles stopped high after a rising edge.
Vclk   clk_src 0 PWL(0 0
+ {0.5*per-tr/2} 0 {0.5*per+tr/2} {vdd} {1.0*per-tr/2} {vdd} {1.0*per+tr/2} 0
+ {1.5*per-tr/2} 0 {1.5*per+tr/2} {vdd} {2.0*per-tr/2} {vdd} {2.0*per+tr/2} 0
+ {2.5*per-tr/2} 0 {2.5*per+tr/2} {vdd} {3.0*per-tr/2} {vdd} {3.0*per+tr/2} 0
+ {3.5*per-tr/2} 0 {3.5*per+tr/2} {vdd} {4.0*per-tr/2} {vdd} {4.0*per+tr/2} 0
+ {4.5*per-tr/2} 0 {4.5*per+tr/2} {vdd} {5.0*per-tr/2} {vdd} {5.0*per+tr/2} 0
+ {5.5*per-tr/2} 0 {5.5*per+tr/2} {vdd} {6.0*per-tr/2} {vdd} {6.0*per+tr/2} 0
+ {6.5*per-tr/2} 0 {6.5*per+tr/2} {vdd} {7.0*per-tr/2} {vdd} {7.0*per+tr/2} 0
+ {7.5*per-tr/2} 0 {7.5*per+tr/2} {vdd} {8.0*per-tr/2} {vdd} {8.0*per+tr/2} 0
+ {8.5*per-tr/2} 0 {8.5*per+tr/2} {vdd} {9.0*per-tr/2} {vdd} {9.0*per+tr/2} 0
+ {9.5*per-tr/2} 0 {9.5*per+tr/2} {vdd} {10.0*per-tr/2} {vdd} {10.0*per+tr/2} 0
+ {3.2u-tr/2} 0 {3.2u+tr/2} {vdd} {3.2u+0.5*per-tr/2} {vdd} {3.2u+0.5*per+tr/2} 0
+ {3.2u+1*per-tr/2} 0 {3.2u+1*per+tr/2} {vdd} {3.2u+1.5*per-tr/2} {vdd} {3.2u+1.5*per+tr/2} 0
+ {3.2u+2*per-tr/2} 0 {3.2u+2*per+tr/2} {vdd} {3.2u+2.5*per-tr/2} {vdd} {3.2u+2.5*per+tr/2} 0
+ {3.2u+3*per-tr/2} 0 {3.2u+3*per+tr/2} {vdd})
Xbclk  clk clk_src vdrv 0 sg13g2_buf_4
Xcclk  clk 0 cparasitic c=10f

*------------------------------------------------------------------------------
* Detector and its load, the sleep driver of the macro
*------------------------------------------------------------------------------
Xdut   clk sleep vdd 0 qs_sleep
Xcslp  sleep 0 cparasitic c=5f

* The timer starts discharged, as after power-up.
.tran 0.1n 6.4u 0 2n uic

.control
save clk sleep vdd i(Vdd) xdut.t
run
let half = v(vdd)[0]/2

* sleep after the stop low and high, wake at 3.2 us
meas tran t_low        trig v(clk) val=$&half fall=10 targ v(sleep) val=$&half rise=1 td=201n
meas tran t_wake       trig v(clk) val=$&half rise=11 targ v(sleep) val=$&half fall=1 td=3.19u
meas tran t_high       trig v(clk) val=$&half rise=14 targ v(sleep) val=$&half rise=1 td=3.265u

* sleep must stay low while the clock runs
meas tran run_peak1 max v(sleep) from=15n to=200n
meas tran run_peak2 max v(sleep) from=3.21u to=3.26u
let false_sleeps = (run_peak1 gt half/2) + (run_peak2 gt half/2)

* supply current with the timer settled in sleep, clock low
meas tran i_sleep avg i(Vdd) from=2.9u to=3.1u
meas tran t_end find v(xdut.t) at=3.1u

let t_sleep_low_ns  = t_low*1e9
let t_sleep_high_ns = t_high*1e9
let t_sleep_short_ns = t_sleep_low_ns
let t_sleep_long_ns  = t_sleep_high_ns
if t_sleep_low_ns gt t_sleep_high_ns
  let t_sleep_short_ns = t_sleep_high_ns
  let t_sleep_long_ns  = t_sleep_low_ns
end
let wake_ns = t_wake*1e9
let sleep_supply_na = abs(i_sleep)*1e9
let timer_sleep_mv = t_end*1e3
print t_sleep_low_ns t_sleep_high_ns wake_ns sleep_supply_na timer_sleep_mv
print t_sleep_short_ns t_sleep_long_ns false_sleeps
.endc
.end
