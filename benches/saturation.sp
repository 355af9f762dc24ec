saturation: replica OTA and follower devices in saturation
* ------------------------------------------------------------------------------------------
* saturation.sp: V_DS - V_DSAT of the OTA and followers
* ------------------------------------------------------------------------------------------
.include circuits/tia_channel.spice

* --- supply -------------------------------------------------------------------------------
Vdd   vdd   0     {vdd}

* --- element ------------------------------------------------------------------------------
Vel   el    0     0
Iel   el    in    dc 0
Cel   in    el    150f
Cpad  in    0     350f

* --- reference and power-down -------------------------------------------------------------
Iref  0     iref  dc 20u
Rsrc  iref  0     10meg
Csrc  iref  0     1p
Vpd   pds   0     0
Rpd   pds   pd    1k

* --- channel ------------------------------------------------------------------------------
X1    in out iref pd vdd 0 tia_channel
Cload out   0     2p

* --- analysis -----------------------------------------------------------------------------
.control
op
* margin of each device
let m_xna = (abs(@n.x1.xcore.xrep.xna.nsg13_hv_nmos[vds]) - abs(@n.x1.xcore.xrep.xna.nsg13_hv_nmos[vdss]))*1e3
echo "# margin xna $&m_xna mV"
let m_xnr = (abs(@n.x1.xcore.xrep.xnr.nsg13_hv_nmos[vds]) - abs(@n.x1.xcore.xrep.xnr.nsg13_hv_nmos[vdss]))*1e3
echo "# margin xnr $&m_xnr mV"
let m_xnt = (abs(@n.x1.xcore.xrep.xnt.nsg13_hv_nmos[vds]) - abs(@n.x1.xcore.xrep.xnt.nsg13_hv_nmos[vdss]))*1e3
echo "# margin xnt $&m_xnt mV"
let m_xpla = (abs(@n.x1.xcore.xrep.xpla.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xpla.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xpla $&m_xpla mV"
let m_xplr = (abs(@n.x1.xcore.xrep.xplr.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xplr.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xplr $&m_xplr mV"
let m_xpfa = (abs(@n.x1.xcore.xrep.xpfa.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xpfa.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xpfa $&m_xpfa mV"
let m_xpfr = (abs(@n.x1.xcore.xrep.xpfr.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xpfr.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xpfr $&m_xpfr mV"
let m_xpsa = (abs(@n.x1.xcore.xrep.xpsa.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xpsa.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xpsa $&m_xpsa mV"
let m_xpsr = (abs(@n.x1.xcore.xrep.xpsr.nsg13_hv_pmos[vds]) - abs(@n.x1.xcore.xrep.xpsr.nsg13_hv_pmos[vdss]))*1e3
echo "# margin xpsr $&m_xpsr mV"

* least margin
let mmin = m_xna
if m_xnr < mmin
  let mmin = m_xnr
end
if m_xnt < mmin
  let mmin = m_xnt
end
if m_xpla < mmin
  let mmin = m_xpla
end
if m_xplr < mmin
  let mmin = m_xplr
end
if m_xpfa < mmin
  let mmin = m_xpfa
end
if m_xpfr < mmin
  let mmin = m_xpfr
end
if m_xpsa < mmin
  let mmin = m_xpsa
end
if m_xpsr < mmin
  let mmin = m_xpsr
end
echo "sat_margin_mv = $&mmin"
.endc
.end
