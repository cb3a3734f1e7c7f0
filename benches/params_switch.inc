* ============================================================================
* params_switch.inc  switch resistances, body diode, leakage and Cx
* ============================================================================

* Each measurement has its own copy of the switch cells, held in its state
* by the cells' own drivers. Only the last copy switches: LX is ramped from
* 0 V to VOUT from 20 to 40 ns, and the charge it draws gives Cx. The other
* copies stand still, so their values are read at the end of the run.

* ----------------------------------------------------------------------------
* Storage node and bench supply
* ----------------------------------------------------------------------------

vstore  store 0    {vdd}
rstore  store vout 0.1
vivdd   vout  vdd  0
vdrv    vdrv  0    {vdd}

* ----------------------------------------------------------------------------
* MN on at about 5 mA, and MN off with LX at Vin
* ----------------------------------------------------------------------------

vsa     lsa   0    5
rsa     lsa   lxa  1k
vima    lxa   lxna 0
xna     vdrv vdrv nga lxna 0 vdd 0 ulb_nsw

vsb     lsb   0    {vin}
rsb     lsb   lxb  100
vimb    lxb   lxnb 0
xnb     0 vdrv ngb lxnb 0 vdd 0 ulb_nsw

* ----------------------------------------------------------------------------
* MP on at about 5 mA, its body diode at about 3 mA, and MP off with LX at Vin
* ----------------------------------------------------------------------------

vsc     lsc   0    {vdd+5}
rsc     lsc   lxc  1k
vimc    lxc   lxpc 0
xpc     0 pgc lxpc vout 0 ulb_psw

vsd     lsd   0    {vdd+3.7}
rsd     lsd   lxd  1k
vimd    lxd   lxpd 0
xpd     vdrv pgd lxpd vout 0 ulb_psw

vse     lse   0    {vin}
rse     lse   lxe  100
vime    lxe   lxpe 0
xpe     vdrv pge lxpe vout 0 ulb_psw

* ----------------------------------------------------------------------------
* LX load in the dead time
* ----------------------------------------------------------------------------

* MN and MP off through their drivers, the damper off, the comparator idle
* and the pad. The harvester holds VIN for the damper.
vthf    hvf   0    {vin}
rthf    hvf   vinf 100
cinf    vinf  0    10u
.ic v(vinf)={vin}

vsf     lsf   0    pwl(0 0 20n 0 40n {vdd})
rsf     lsf   lxf  10
vimf    lxf   lxcf 0
cpad    lxcf  0    1p
xnf     0 vdrv ngf lxcf 0 vdd 0 ulb_nsw
xpf     vdrv pgf lxcf vout 0 ulb_psw
xdf     0 lxcf vinf vdd 0 ulb_damp
xcf     lxcf vout 0 0 cmphi cmpvalid vdd 0 ulb_cmp
xlhi    cmphi    0 0 vdrv vdrv hiload    sky130_fd_sc_hd__inv_1
xlvalid cmpvalid 0 0 vdrv vdrv validload sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.tran 0.1n 80n 0 2n
.save v(vout) v(vdd) v(nga) v(ngb) v(pgc) v(pgd) v(pge) v(ngf) v(pgf)
.save v(lxa) v(lxb) v(lxc) v(lxd) v(lxe) v(lxf) v(lxcf)
.save i(vima) i(vimb) i(vimc) i(vimd) i(vime) i(vimf)
