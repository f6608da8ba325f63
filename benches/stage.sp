Degenerated stage gain against the same circuit of kit devices

* Load the models and the cells
* signoff drops the deck's copy of each stage but keeps the primitives' subcircuits that these
* files hold. Its own cells come first, and ngspice keeps the first definition of a name.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/primitives/stage_small.spice
.include build/primitives/stage_medium.spice
.include build/primitives/stage_large.spice
.options num_threads=1
.param vdd=1.2

* Set the input common mode and the control
* 1.0 V is the small stage's M1 gate-source voltage plus its sink's Vdsat at ss_hot (0.69 V and
* 0.19 V) with 120 mV to spare. vgr = 1.1 V puts MR near x = (gm + gmb) R_MR / 2 = 1 at tt.
.param vicm=1.0 vgr=1.1

* Write each stage from kit devices, as the block's primitives list them
.subckt stage_small_kit vdd vss inp inn outp outn vgr ibias
xmref_a ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xmout_a sp ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=60
xmref_b ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xmout_b sn ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=60
xma dp inp sp vss sg13_lv_nmos w=16u l=0.13u ng=16
xmb dn inn sn vss sg13_lv_nmos w=16u l=0.13u ng=16
xmr sp vgr sn vss sg13_lv_nmos w=4u l=0.13u ng=4
xr1_1 vdd r1_1 vss rppd w=2u l=2u
xr1_2 r1_1 dp vss rppd w=2u l=2u
xr2_1 vdd r2_1 vss rppd w=2u l=2u
xr2_2 r2_1 dn vss rppd w=2u l=2u
xc1_1 outp dp cap_cmim w=7u l=7u
xc1_2 outp dp cap_cmim w=7u l=7u
xc1_3 outp dp cap_cmim w=7u l=7u
xc1_4 outp dp cap_cmim w=7u l=7u
xc2_1 outn dn cap_cmim w=7u l=7u
xc2_2 outn dn cap_cmim w=7u l=7u
xc2_3 outn dn cap_cmim w=7u l=7u
xc2_4 outn dn cap_cmim w=7u l=7u
.ends stage_small_kit

.subckt stage_medium_kit vdd vss inp inn outp outn vgr ibias
xmref_a ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
xmout_a sp ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=60
xmref_b ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
xmout_b sn ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=60
xma dp inp sp vss sg13_lv_nmos w=32u l=0.13u ng=16
xmb dn inn sn vss sg13_lv_nmos w=32u l=0.13u ng=16
xmr sp vgr sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xr1_1 vdd r1_1 vss rppd w=2u l=2u
xr1_2 r1_1 dp vss rppd w=2u l=2u
xr2_1 vdd r2_1 vss rppd w=2u l=2u
xr2_2 r2_1 dn vss rppd w=2u l=2u
xc1_1 outp dp cap_cmim w=7u l=7u
xc1_2 outp dp cap_cmim w=7u l=7u
xc1_3 outp dp cap_cmim w=7u l=7u
xc1_4 outp dp cap_cmim w=7u l=7u
xc2_1 outn dn cap_cmim w=7u l=7u
xc2_2 outn dn cap_cmim w=7u l=7u
xc2_3 outn dn cap_cmim w=7u l=7u
xc2_4 outn dn cap_cmim w=7u l=7u
.ends stage_medium_kit

.subckt stage_large_kit vdd vss inp inn outp outn vgr ibias
xmref_a ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xmout_a sp ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=60
xmref_b ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xmout_b sn ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=60
xma dp inp sp vss sg13_lv_nmos w=64u l=0.13u ng=16
xmb dn inn sn vss sg13_lv_nmos w=64u l=0.13u ng=16
xmr sp vgr sn vss sg13_lv_nmos w=16u l=0.13u ng=4
xr1_1 vdd r1_1 vss rppd w=2u l=2u
xr1_2 r1_1 dp vss rppd w=2u l=2u
xr2_1 vdd r2_1 vss rppd w=2u l=2u
xr2_2 r2_1 dn vss rppd w=2u l=2u
xc1_1 outp dp cap_cmim w=7u l=7u
xc1_2 outp dp cap_cmim w=7u l=7u
xc1_3 outp dp cap_cmim w=7u l=7u
xc1_4 outp dp cap_cmim w=7u l=7u
xc2_1 outn dn cap_cmim w=7u l=7u
xc2_2 outn dn cap_cmim w=7u l=7u
xc2_3 outn dn cap_cmim w=7u l=7u
xc2_4 outn dn cap_cmim w=7u l=7u
.ends stage_large_kit

* Drive every stage from the same sources
vsupply supply 0 {vdd}
vinp inp 0 dc {vicm} ac 0.5
vinn inn 0 dc {vicm} ac 0.5 180
vcontrol vgr 0 {vgr}
vbias bias 0 {vicm}

* Place each stage with its own supply sense, reference current and loads
* The 1 Mohm bias resistors leave 1 / (2 pi 1 Mohm 400 fF) = 0.4 MHz as the outputs' high-pass
* corner, so at 100 MHz the coupling capacitor and the 100 fF load form a plain divider.
vsense_small supply vdd_small 0
iref_small 0 ibias_small 50u
xstage_small vdd_small 0 inp inn outp_small outn_small vgr ibias_small stage_small
rbias_small_p outp_small bias 1meg
rbias_small_n outn_small bias 1meg
cload_small_p outp_small 0 100f
cload_small_n outn_small 0 100f

vsense_small_kit supply vdd_small_kit 0
iref_small_kit 0 ibias_small_kit 50u
xstage_small_kit vdd_small_kit 0 inp inn outp_small_kit outn_small_kit vgr ibias_small_kit stage_small_kit
rbias_small_kit_p outp_small_kit bias 1meg
rbias_small_kit_n outn_small_kit bias 1meg
cload_small_kit_p outp_small_kit 0 100f
cload_small_kit_n outn_small_kit 0 100f

vsense_medium supply vdd_medium 0
iref_medium 0 ibias_medium 50u
xstage_medium vdd_medium 0 inp inn outp_medium outn_medium vgr ibias_medium stage_medium
rbias_medium_p outp_medium bias 1meg
rbias_medium_n outn_medium bias 1meg
cload_medium_p outp_medium 0 100f
cload_medium_n outn_medium 0 100f

vsense_medium_kit supply vdd_medium_kit 0
iref_medium_kit 0 ibias_medium_kit 50u
xstage_medium_kit vdd_medium_kit 0 inp inn outp_medium_kit outn_medium_kit vgr ibias_medium_kit stage_medium_kit
rbias_medium_kit_p outp_medium_kit bias 1meg
rbias_medium_kit_n outn_medium_kit bias 1meg
cload_medium_kit_p outp_medium_kit 0 100f
cload_medium_kit_n outn_medium_kit 0 100f

vsense_large supply vdd_large 0
iref_large 0 ibias_large 50u
xstage_large vdd_large 0 inp inn outp_large outn_large vgr ibias_large stage_large
rbias_large_p outp_large bias 1meg
rbias_large_n outn_large bias 1meg
cload_large_p outp_large 0 100f
cload_large_n outn_large 0 100f

vsense_large_kit supply vdd_large_kit 0
iref_large_kit 0 ibias_large_kit 50u
xstage_large_kit vdd_large_kit 0 inp inn outp_large_kit outn_large_kit vgr ibias_large_kit stage_large_kit
rbias_large_kit_p outp_large_kit bias 1meg
rbias_large_kit_n outn_large_kit bias 1meg
cload_large_kit_p outp_large_kit 0 100f
cload_large_kit_n outn_large_kit 0 100f

.control
op

* Print each stage's supply current
foreach dut small small_kit medium medium_kit large large_kit
  let stage_{$dut}_idd_ma = 1000 * vsense_{$dut}#branch
  print stage_{$dut}_idd_ma
end

* Print the headroom of the kit circuits' sinks and input devices
foreach size small medium large
  let sink_a_{$size} = @n.xstage_{$size}_kit.xmout_a.nsg13_lv_nmos[vds] - @n.xstage_{$size}_kit.xmout_a.nsg13_lv_nmos[vdss]
  let sink_b_{$size} = @n.xstage_{$size}_kit.xmout_b.nsg13_lv_nmos[vds] - @n.xstage_{$size}_kit.xmout_b.nsg13_lv_nmos[vdss]
  let pair_a_{$size} = @n.xstage_{$size}_kit.xma.nsg13_lv_nmos[vds] - @n.xstage_{$size}_kit.xma.nsg13_lv_nmos[vdss]
  let pair_b_{$size} = @n.xstage_{$size}_kit.xmb.nsg13_lv_nmos[vds] - @n.xstage_{$size}_kit.xmb.nsg13_lv_nmos[vdss]
  let stage_{$size}_kit_sink_headroom_mv = 500 * (sink_a_{$size} + sink_b_{$size} - abs(sink_a_{$size} - sink_b_{$size}))
  let stage_{$size}_kit_pair_headroom_mv = 500 * (pair_a_{$size} + pair_b_{$size} - abs(pair_a_{$size} - pair_b_{$size}))
  print stage_{$size}_kit_sink_headroom_mv stage_{$size}_kit_pair_headroom_mv
end

* Run at 100 MHz and 1 GHz, the two points of one decade
ac dec 1 100meg 1g
let frequency_low_mhz = real(frequency[0]) / 1e6
let frequency_high_mhz = real(frequency[1]) / 1e6
print frequency_low_mhz frequency_high_mhz

* Print each stage's differential gain and the kit circuit's lead over it
* Each size has vectors of its own, so a gain that cannot be worked out leaves no figure behind
* rather than the last size's.
foreach size small medium large
  let gain_{$size} = db((v(outp_{$size}) - v(outn_{$size})) / (v(inp) - v(inn)))
  let gain_{$size}_kit = db((v(outp_{$size}_kit) - v(outn_{$size}_kit)) / (v(inp) - v(inn)))
  let stage_{$size}_gain_100mhz_db = gain_{$size}[0]
  let stage_{$size}_gain_1ghz_db = gain_{$size}[1]
  let stage_{$size}_kit_gain_100mhz_db = gain_{$size}_kit[0]
  let stage_{$size}_kit_gain_1ghz_db = gain_{$size}_kit[1]
  let stage_{$size}_loss_100mhz_db = stage_{$size}_kit_gain_100mhz_db - stage_{$size}_gain_100mhz_db
  let stage_{$size}_loss_1ghz_db = stage_{$size}_kit_gain_1ghz_db - stage_{$size}_gain_1ghz_db
  print stage_{$size}_gain_100mhz_db stage_{$size}_kit_gain_100mhz_db stage_{$size}_loss_100mhz_db
  print stage_{$size}_gain_1ghz_db stage_{$size}_kit_gain_1ghz_db stage_{$size}_loss_1ghz_db
end

* Take the largest magnitude of the six losses
* signoff fails a figure that meets a lone max only by being negative, so an extracted stage
* with more gain than its kit circuit must count by its magnitude. Each maximum is taken as
* (a + b + |a - b|) / 2, which carries a nan through where a comparison would drop it, into a
* vector of its own, so a missing loss leaves gain_loss_db unset rather than stale.
let worst_1 = abs(stage_small_loss_100mhz_db)
let worst_2 = 0.5 * (worst_1 + abs(stage_small_loss_1ghz_db) + abs(worst_1 - abs(stage_small_loss_1ghz_db)))
let worst_3 = 0.5 * (worst_2 + abs(stage_medium_loss_100mhz_db) + abs(worst_2 - abs(stage_medium_loss_100mhz_db)))
let worst_4 = 0.5 * (worst_3 + abs(stage_medium_loss_1ghz_db) + abs(worst_3 - abs(stage_medium_loss_1ghz_db)))
let worst_5 = 0.5 * (worst_4 + abs(stage_large_loss_100mhz_db) + abs(worst_4 - abs(stage_large_loss_100mhz_db)))
let gain_loss_db = 0.5 * (worst_5 + abs(stage_large_loss_1ghz_db) + abs(worst_5 - abs(stage_large_loss_1ghz_db)))
print gain_loss_db
.endc

.end
