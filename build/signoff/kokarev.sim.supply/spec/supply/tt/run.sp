* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 gmin=1e-15
.temp 27
.param vdd=1.2
.include cells.spice
.subckt kokarev_open vdd vss en trim3 trim2 trim1 trim0 vref amp_out gp
xcore vdd vss en gp amp_out va vb vq2 vtop vbn vcn ib3 ib4 vbn vcn vcp vbp kokarev_core
xresistors va vb vq2 vss kokarev_resistors
xtrim vdd vss vtop vref trim3 trim2 trim1 trim0 kokarev_trim
xbias vdd vss ib3 ib4 en enb vbn vcn vcp vbp kokarev_bias
xstartup vdd vss en enb vb vq2 gp kokarev_startup
xwire_va va vss cparasitic c=30f
xwire_vb vb vss cparasitic c=30f
xwire_vq2 vq2 vss cparasitic c=30f
xwire_vtop vtop vss cparasitic c=40f
xwire_vref vref vss cparasitic c=20f
xwire_gp gp vss cparasitic c=30f
xwire_bias vbn vss cparasitic c=20f
.ends kokarev_open
.subckt kokarev vdd vss en trim3 trim2 trim1 trim0 vref
xopen vdd vss en trim3 trim2 trim1 trim0 vref gp gp kokarev_open
.ends kokarev
rsupply supply vdd 2
rground vss 0 0.2
.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
vtrim0 trim0_drive 0 {vdd*bit0}
vtrim1 trim1_drive 0 {vdd*bit1}
vtrim2 trim2_drive 0 {vdd*bit2}
vtrim3 trim3_drive 0 {vdd*bit3}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
renable enable_drive en 1k
.param cload=5p
cload vref vss {cload}
vexpected expected 0 {0.6*(0.94+0.008*code)}
.option method=gear
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
venable enable_drive 0 pwl(0 0 20u 0 20.1u {vdd})
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev
.control
tran 0.1u 320u
meas tran supply_average avg i(vsupply) from=270u to=320u
meas tran vref_earlier avg v(vref) from=220u to=240u
meas tran vref_end avg v(vref) from=300u to=320u
meas tran drop_end find v(xdut.xopen.vb) at=320u
meas tran vq2_end find v(xdut.xopen.vq2) at=320u
meas tran expected_end find v(expected) at=320u
let rb_drop = drop_end - vq2_end
let vref_error = vref_end/expected_end - 1
let vref_creep = vref_end/vref_earlier - 1
print rb_drop vref_error vref_creep
if (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_creep) < 1e-3)
let idd_ua = -supply_average*1e6
print idd_ua
else
echo the core is not settled in its operating state, so idd is not printed
end
.endc
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
