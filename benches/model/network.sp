* =====================================================================
*  network.sp -- hold network admittances and OTA transfer curve
* =====================================================================
* The including deck gives the models, the listed cells (the extracted
* core and the bias) and the switch units and next-stage load from their
* schematics. Every node of the hold network is held by a source pair at
* its level in a hold, so one AC run per node gives one column of the
* differential admittance matrix at 1 MHz, far below every pole. Each
* column holds the p-side injected current less the m-side one for a
* drive of 0.5 V a side, which is the half-circuit admittance.

* ---------------------------------------------------------------------
*  Supplies, bias and hold phases
* ---------------------------------------------------------------------
.include ../supplies.sp

vp1   p1   0 dc 0
vp1b  p1b  0 dc {vdd}
vp1e  p1e  0 dc 0
vp1eb p1eb 0 dc {vdd}
vp2   p2   0 dc {vdd}
vp2b  p2b  0 dc 0
vclkn clkn 0 dc 0
vinp  vinp 0 dc 0.9
vinm  vinm 0 dc 0.9

* DAC selects, set for each hold
vselp  selp  0 dc 0
vselpb selpb 0 dc {vdd}
vselz  selz  0 dc 0
vselzb selzb 0 dc {vdd}
vseln  seln  0 dc 0
vselnb selnb 0 dc {vdd}

xbias ibias vbn vbp vcasn vcasp vcmbias vdd vss sahra_bias

* ---------------------------------------------------------------------
*  Core with the OTA outputs tied to the network, as in the stage
* ---------------------------------------------------------------------
xcore csbp csbm cfbp cfbm voutp voutm voutp voutm vcm
+ vbn vbp vcasn vcasp vcmbias p1 p1b p1e p1eb p2 p2b vdd vss sahra_core

* sampling switches, off in hold
xssp1 vinp csbp p1 p1b vdd vss sahra_tg
xssp2 vinp csbp p1 p1b vdd vss sahra_tg
xssp3 vinp csbp p1 p1b vdd vss sahra_tg
xssp4 vinp csbp p1 p1b vdd vss sahra_tg
xsfp1 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp2 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp3 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp4 vinp cfbp p1 p1b vdd vss sahra_tg
xssm1 vinm csbm p1 p1b vdd vss sahra_tg
xssm2 vinm csbm p1 p1b vdd vss sahra_tg
xssm3 vinm csbm p1 p1b vdd vss sahra_tg
xssm4 vinm csbm p1 p1b vdd vss sahra_tg
xsfm1 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm2 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm3 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm4 vinm cfbm p1 p1b vdd vss sahra_tg

* DAC switches, bodies as in the stage
xdpp csbp vrefp selp selpb csbp vrefp sahra_tgbp
xdpz csbp vcm   selz selzb vcm  vcm   sahra_tgb
xdpn csbp vrefn seln selnb vrefn csbp sahra_tgbn
xdmp csbm vrefn selp selpb vrefn csbm sahra_tgbn
xdmz csbm vcm   selz selzb vcm  vcm   sahra_tgb
xdmn csbm vrefp seln selnb csbm vrefp sahra_tgbp

* next stage, sampling
xnext voutp voutm vcm clkn vdd vss bench_next

* ---------------------------------------------------------------------
*  Node sources: level for each side, differential drive from d<node>
* ---------------------------------------------------------------------
* Each node pair sits at its hold level and takes +0.5 and -0.5 times
* the voltage of its drive node, so a drive of 1 is 0.5 V a side.
vla_p  la_p  0 dc 1.15
vla_m  la_m  0 dc 0.65
ea_p   csbp  la_p  da 0  0.5
ea_m   csbm  la_m  da 0 -0.5
vda    da    0 dc 0 ac 0

vls_p  ls_p  0 dc 0.9
vls_m  ls_m  0 dc 0.9
es_p   xcore.sump ls_p ds 0  0.5
es_m   xcore.summ ls_m ds 0 -0.5
vds    ds    0 dc 0 ac 0

vlb_p  lb_p  0 dc 0.9
vlb_m  lb_m  0 dc 0.9
eb_p   cfbp  lb_p  db 0  0.5
eb_m   cfbm  lb_m  db 0 -0.5
vdb    db    0 dc 0 ac 0

vlr_p  lr_p  0 dc 0.9
vlr_m  lr_m  0 dc 0.9
er_p   xcore.xrfp_mid lr_p dr 0  0.5
er_m   xcore.xrfm_mid lr_m dr 0 -0.5
vdr    dr    0 dc 0 ac 0

vlf_p  lf_p  0 dc 0.9
vlf_m  lf_m  0 dc 0.9
ef_p   xcore.fbp lf_p df 0  0.5
ef_m   xcore.fbm lf_m df 0 -0.5
vdf    df    0 dc 0 ac 0

vlo_p  lo_p  0 dc 0.9
vlo_m  lo_m  0 dc 0.9
eo_p   voutp lo_p  do 0  0.5
eo_m   voutm lo_m  do 0 -0.5
vdo    do    0 dc 0 ac 0

vln_p  ln_p  0 dc 0.9
vln_m  ln_m  0 dc 0.9
en_p   xnext.bp ln_p dn 0  0.5
en_m   xnext.bm ln_m dn 0 -0.5
vdn    dn    0 dc 0 ac 0

vlt_p  lt_p  0 dc 0.9
vlt_m  lt_m  0 dc 0.9
et_p   xnext.tp lt_p dt 0  0.5
et_m   xnext.tm lt_m dt 0 -0.5
vdt    dt    0 dc 0 ac 0

* The folding nodes are held through a resistor that opens while their
* level is read, because that level is set by the OTA itself.
vlk_p  lk_p  0 dc 0.9
vlk_m  lk_m  0 dc 0.9
ek_p   hk_p  lk_p  dk 0  0.5
ek_m   hk_m  lk_m  dk 0 -0.5
vdk    dk    0 dc 0 ac 0
rk_p   hk_p  xcore.xota_foldp 1e15
rk_m   hk_m  xcore.xota_foldm 1e15

* output current of each side as a voltage, for the noise run
hnp ncp 0 vlo_p 1
hnm ncm 0 vlo_m 1

* ---------------------------------------------------------------------
*  Common-mode servo
* ---------------------------------------------------------------------
* With the outputs held, vcmfb is set so the held outputs carry no
* common-mode current, as the CMFB loop does in a hold. The inductor
* opens the servo above a few Hz.
bservo servo 0 v = v(vcmbias) + 1e5 * (i(vlo_p) + i(vlo_m))
lservo servo xcore.vcmfb 1e9

.control
set num_threads=1

* A point whose operating point fails ends the run. The transient
* operating point that ngspice tries last is switched off, because on
* this deck it can run for an hour.
optran 1 1 1 0 1u 0

set nodes = ( a s b r f o n t k )

* holds: code, p-side DAC level and p-side output level
set holds   = ( dpos dneg zpos zneg dpos_edge dneg_edge zpos_edge zneg_edge )
set codes   = ( 1 -1 0 0 1 -1 0 0 )
set alevels = ( 1.15 0.65 0.9 0.9 1.15 0.65 0.9 0.9 )
set olevels = ( 1.15 0.65 1.0 0.8 0.785 1.015 1.015 0.785 )

op
if $sim_status ne 0
  echo "network: operating point failed at the start"
  quit 1
end
let vdd_level = v(vdd)
set high = "$&vdd_level"

* ---------------------------------------------------------------------
*  OTA transfer curve, folding nodes free
* ---------------------------------------------------------------------
* Summing nodes swept against each other at mid-rail outputs. The sweep
* is a loop of operating points, because a DC sweep of this deck falls
* back to gmin stepping at every point.
alter vselz dc = $high
alter vselzb dc = 0
foreach drive 0 0.01 -0.01 0.02 -0.02 0.03 -0.03 0.04 -0.04 0.05 -0.05 0.06 -0.06 0.08 -0.08 0.1 -0.1 0.13 -0.13 0.17 -0.17 0.25 -0.25 0.4 -0.4
  alter vds dc = $drive
  op
  if $sim_status ne 0
    echo "network: operating point failed on the OTA curve at drive $drive"
    quit 1
  end
  let current = (i(vlo_m) - i(vlo_p)) / 2
  echo "curve $drive $&current"
  destroy all
end
alter vds dc = 0

foreach index 1 2 3 4 5 6 7 8
  set hold = $holds[$index]
  set code = $codes[$index]

* ---------------------------------------------------------------------
*  Levels and selects of this hold
* ---------------------------------------------------------------------
  let ap = $alevels[$index]
  let am = 1.8 - ap
  let outp = $olevels[$index]
  let outm = 1.8 - outp
  alter vla_p dc = $&ap
  alter vla_m dc = $&am
  foreach node b r f o n
    alter vl{$node}_p dc = $&outp
    alter vl{$node}_m dc = $&outm
  end
  alter vselp dc = 0
  alter vselpb dc = $high
  alter vselz dc = 0
  alter vselzb dc = $high
  alter vseln dc = 0
  alter vselnb dc = $high
  if $code gt 0
    alter vselp dc = $high
    alter vselpb dc = 0
  end
  if $code eq 0
    alter vselz dc = $high
    alter vselzb dc = 0
  end
  if $code lt 0
    alter vseln dc = $high
    alter vselnb dc = 0
  end

* folding-node levels from a free operating point
  alter rk_p = 1e15
  alter rk_m = 1e15
  op
  if $sim_status ne 0
    echo "network: operating point failed in hold $hold"
    quit 1
  end
  let foldp = v(xcore.xota_foldp)
  let foldm = v(xcore.xota_foldm)
  echo "fold $hold $&foldp $&foldm"
  alter vlk_p dc = $&foldp
  alter vlk_m dc = $&foldm
  alter rk_p = 1e-3
  alter rk_m = 1e-3
  destroy all

* ---------------------------------------------------------------------
*  Admittance columns at 1 MHz
* ---------------------------------------------------------------------
  foreach drive $nodes
    foreach node $nodes
      alter vd{$node} acmag = 0
    end
    alter vd{$drive} acmag = 1
    ac lin 1 1meg 1meg
    if $sim_status ne 0
      echo "network: ac failed in hold $hold, drive $drive"
      quit 1
    end
    set columns = ""
    foreach node $nodes
      let re_{$node} = real(i(vl{$node}_m) - i(vl{$node}_p))
      let im_{$node} = imag(i(vl{$node}_m) - i(vl{$node}_p))
      set columns = ( $columns re_{$node} im_{$node} )
    end
    wrdata y_{$hold}_{$drive}.dat $columns
    destroy all
  end

* ---------------------------------------------------------------------
*  Output current noise with every node held, zero code
* ---------------------------------------------------------------------
* The held output takes the OTA's noise and that of the two switches on
* the output, which the model takes off again. 10 MHz lies above the
* flicker corner and far below the loop bandwidth.
  if $index eq 3
    foreach node $nodes
      alter vd{$node} acmag = 0
    end
    alter vds acmag = 1
    noise v(ncm, ncp) vds lin 1 10meg 10meg
    if $sim_status ne 0
      echo "network: noise failed in hold $hold"
      quit 1
    end
    setplot noise1
    let density = onoise_spectrum
    echo "otanoise $&density"
    destroy all
  end
end

* ---------------------------------------------------------------------
*  Switch conductance against level
* ---------------------------------------------------------------------
* The feedback switch, its rf replica and the next-stage switch are read
* with every output-side node at one level, and the DAC switch of each
* code with its bottom plate at one level against its fixed reference.
* The model integrates these over the channel as the nodes move.
set levels = ( -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 )
set selects = ( p z n )
set sums = ( a s b r f o n t k )
foreach level $levels
  let up = 0.9 + $level
  let um = 0.9 - $level
  foreach node a b r f o n
    alter vl{$node}_p dc = $&up
    alter vl{$node}_m dc = $&um
  end
  foreach code $selects
    alter vselp dc = 0
    alter vselpb dc = $high
    alter vselz dc = 0
    alter vselzb dc = $high
    alter vseln dc = 0
    alter vselnb dc = $high
    alter vsel{$code} dc = $high
    alter vsel{$code}b dc = 0
    foreach node $nodes
      alter vd{$node} acmag = 0
    end
    alter vda acmag = 1
    ac lin 1 1meg 1meg
    if $sim_status ne 0
      echo "network: ac failed on the DAC switch table at level $level, code $code"
      quit 1
    end
    let ground = 0
    foreach node $sums
      let ground = ground + real(i(vl{$node}_m) - i(vl{$node}_p))
    end
    echo "dactable $code $level $&ground"
    destroy all
  end

* output-side switches with the zero code
  alter vselz dc = $high
  alter vselzb dc = 0
  alter vselp dc = 0
  alter vselpb dc = $high
  alter vseln dc = 0
  alter vselnb dc = $high
  foreach node $nodes
    alter vd{$node} acmag = 0
  end
  alter vdf acmag = 1
  ac lin 1 1meg 1meg
  if $sim_status ne 0
    echo "network: ac failed on the feedback switch table at level $level"
    quit 1
  end
  let feedback = -real(i(vlo_m) - i(vlo_p))
  let replica = -real(i(vlr_m) - i(vlr_p))
  set feedback = "$&feedback"
  set replica = "$&replica"
  destroy all
  alter vdf acmag = 0
  alter vdo acmag = 1
  ac lin 1 1meg 1meg
  if $sim_status ne 0
    echo "network: ac failed on the next-stage switch table at level $level"
    quit 1
  end
  let next = -real(i(vln_m) - i(vln_p))
  echo "switchtable $level $feedback $replica $&next"
  destroy all
end
echo "network_done = 1"
.endc
