ulb_tmr multi-cycle bench
* ============================================================================
* tmrcycles.sp  timer on-time over consecutive converter cycles
* ============================================================================

* The first NON comes 23 us after the bias starts, as the converter never
* switches on a cold bias, and its fall lands on the grid window at 4 us
* modulo 20 us.
.param vin=0.1 code=27 legs=5
.param tclk=20u tnon=1u tfirst=23u

* ----------------------------------------------------------------------------
* Harvester, inductor and storage node
* ----------------------------------------------------------------------------
vth     hv    0    {1.25 * vin}
rth     hv    vin  100
cin     vin   0    10u
.ic v(vin)={vin}
lind    vin   lr   10u
rind    lr    lx   0.3
cpad    lx    0    1p

vstore  store 0    {vdd}
rstore  store vout 0.1
vivdd   vout  vdd  0
vivtmr  vdd   vddt 0

* ----------------------------------------------------------------------------
* NON, enable and run through kit inverters
* ----------------------------------------------------------------------------
vnon    nons  0    pulse({vdd} 0 {tfirst} 1n 1n {tnon - 1n} {tclk})
rnon    nons  noni 1k
xinon   noni  0 0 vdd vdd non  sky130_fd_sc_hd__inv_2
ven     ens   0    pwl(0 {vdd} 0.2u {vdd} {0.2u + 1n} 0)
ren     ens   eni  1k
xien    eni   0 0 vdd vdd bias_en  sky130_fd_sc_hd__inv_2
vrun    runs  0    pwl(0 {vdd} 1u {vdd} {1u + 1n} 0)
rrun    runs  runi 1k
xirun   runi  0 0 vdd vdd run  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Code and delay legs held as the controller sets them
* ----------------------------------------------------------------------------
vc5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vc4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vs0 sw0 0 {vdd * (legs > 0)}
vs1 sw1 0 {vdd * (legs > 1)}
vs2 sw2 0 {vdd * (legs > 2)}
vs3 sw3 0 {vdd * (legs > 3)}
vs4 sw4 0 {vdd * (legs > 4)}
vs5 sw5 0 {vdd * (legs > 5)}
vs6 sw6 0 {vdd * (legs > 6)}

* ----------------------------------------------------------------------------
* Converter blocks without the controller
* ----------------------------------------------------------------------------
xbias bias_en ready ibd ibt vdd 0 ulb_bias
xseq  non run pg cvalid non_g noff pgok strobe clear damp act vdd 0 ulb_seq
xnsw  non_g pgok ng lx 0 vdd 0 ulb_nsw
xdly  noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run act ibd pon pdrv vdd 0 ulb_dly
xtmr  pon act code5 code4 code3 code2 code1 code0 ibt toff vddt 0 ulb_tmr
xpsw  pdrv pg lx vout 0 ulb_psw
xcmp  lx vout strobe clear chi cvalid vdd 0 ulb_cmp
xdamp damp lx vin vdd 0 ulb_damp

* ----------------------------------------------------------------------------
* Time grid
* ----------------------------------------------------------------------------
* A corner every 1 ns for 200 ns from the NON fall of each cycle, because
* ngspice steps over the self-timed trip of the timer without them.
vgrid   grid  0    pwl(
+ 0 0 3999n 0 4000n 1m 4001n 0 4002n 1m 4003n 0 4004n 1m 4005n 0 4006n 1m 4007n 0
+ 4008n 1m 4009n 0 4010n 1m 4011n 0 4012n 1m 4013n 0 4014n 1m 4015n 0 4016n 1m 4017n 0
+ 4018n 1m 4019n 0 4020n 1m 4021n 0 4022n 1m 4023n 0 4024n 1m 4025n 0 4026n 1m 4027n 0
+ 4028n 1m 4029n 0 4030n 1m 4031n 0 4032n 1m 4033n 0 4034n 1m 4035n 0 4036n 1m 4037n 0
+ 4038n 1m 4039n 0 4040n 1m 4041n 0 4042n 1m 4043n 0 4044n 1m 4045n 0 4046n 1m 4047n 0
+ 4048n 1m 4049n 0 4050n 1m 4051n 0 4052n 1m 4053n 0 4054n 1m 4055n 0 4056n 1m 4057n 0
+ 4058n 1m 4059n 0 4060n 1m 4061n 0 4062n 1m 4063n 0 4064n 1m 4065n 0 4066n 1m 4067n 0
+ 4068n 1m 4069n 0 4070n 1m 4071n 0 4072n 1m 4073n 0 4074n 1m 4075n 0 4076n 1m 4077n 0
+ 4078n 1m 4079n 0 4080n 1m 4081n 0 4082n 1m 4083n 0 4084n 1m 4085n 0 4086n 1m 4087n 0
+ 4088n 1m 4089n 0 4090n 1m 4091n 0 4092n 1m 4093n 0 4094n 1m 4095n 0 4096n 1m 4097n 0
+ 4098n 1m 4099n 0 4100n 1m 4101n 0 4102n 1m 4103n 0 4104n 1m 4105n 0 4106n 1m 4107n 0
+ 4108n 1m 4109n 0 4110n 1m 4111n 0 4112n 1m 4113n 0 4114n 1m 4115n 0 4116n 1m 4117n 0
+ 4118n 1m 4119n 0 4120n 1m 4121n 0 4122n 1m 4123n 0 4124n 1m 4125n 0 4126n 1m 4127n 0
+ 4128n 1m 4129n 0 4130n 1m 4131n 0 4132n 1m 4133n 0 4134n 1m 4135n 0 4136n 1m 4137n 0
+ 4138n 1m 4139n 0 4140n 1m 4141n 0 4142n 1m 4143n 0 4144n 1m 4145n 0 4146n 1m 4147n 0
+ 4148n 1m 4149n 0 4150n 1m 4151n 0 4152n 1m 4153n 0 4154n 1m 4155n 0 4156n 1m 4157n 0
+ 4158n 1m 4159n 0 4160n 1m 4161n 0 4162n 1m 4163n 0 4164n 1m 4165n 0 4166n 1m 4167n 0
+ 4168n 1m 4169n 0 4170n 1m 4171n 0 4172n 1m 4173n 0 4174n 1m 4175n 0 4176n 1m 4177n 0
+ 4178n 1m 4179n 0 4180n 1m 4181n 0 4182n 1m 4183n 0 4184n 1m 4185n 0 4186n 1m 4187n 0
+ 4188n 1m 4189n 0 4190n 1m 4191n 0 4192n 1m 4193n 0 4194n 1m 4195n 0 4196n 1m 4197n 0
+ 4198n 1m 4199n 0 4200n 1m 20000n 0
+ ) r=0
rgrid   grid  0    1meg

* ----------------------------------------------------------------------------
* On-time of each cycle, from pon rising to pon falling
* ----------------------------------------------------------------------------
* toff is a pulse of a few hundred ps, because it clears itself through the
* on-latch, so the cycle ends at the pon fall, which must not come more than
* 1 ns before the trip.
.control
save v(pon) v(act) v(vdd) v(xtmr.trip) i(vivtmr)
tran 0.1n 104.3u 0 200n
let ncycles = 5
let ontime = vector(ncycles)
let failed = 0
let k = 0
while k lt ncycles
  let tstart = 23u + k * 20u
  let tlow = tstart + 0.9u
  let thigh = tstart + 1.5u
  let tpon = 0
  let ttrip = 0
  let tpoff = 0
  meas tran tpon when v(pon)=0.5*v(vdd) rise=1 from=$&tlow to=$&thigh
  let tend = tpon + 400n
  meas tran ttrip when v(xtmr.trip)=0.5*v(vdd) rise=1 from=$&tpon to=$&tend
  meas tran tpoff when v(pon)=0.5*v(vdd) fall=1 from=$&tpon to=$&tend
  if tpon le tlow
    echo "ERROR: no pon in cycle $&k"
    let failed = 1
  end
  if tpoff le tpon
    echo "ERROR: pon did not end in cycle $&k"
    let failed = 1
  end
  if ttrip le tpon
    echo "ERROR: the timer did not trip in cycle $&k"
    let failed = 1
  end
  if ttrip gt tpoff + 1e-9
    echo "ERROR: pon ended before the trip in cycle $&k"
    let failed = 1
  end
  let ontime[k] = 1e9 * (tpoff - tpon)
  let k = k + 1
end

* Idle supply of the timer with act low and the bias running
meas tran iidle avg i(vivtmr) from=90u to=102u

if failed = 0
  let cycle1_ns = ontime[0]
  let cycle2_ns = ontime[1]
  let cycle3_ns = ontime[2]
  let cycle4_ns = ontime[3]
  let cycle5_ns = ontime[4]
  let cycles_spread_ns = vecmax(ontime) - vecmin(ontime)
  let idle_na = 1e9 * iidle
  print cycle1_ns cycle2_ns cycle3_ns cycle4_ns cycle5_ns cycles_spread_ns idle_na
end
.endc
.end
