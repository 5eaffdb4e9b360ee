noise_contributions: noise figure at the best code, split by device group, with optional layout parasitics
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/maeboostlna.spice
.param r_antenna=20
.include $ROOT/benches/receive_chain.spice
vclock clock 0 0

* LAYOUT PARASITIC CHECK CASE
* not part of the product: gate to vss, gate to its own drain and antenna to vss, set by --param
.param gate_parasitic=0 gate_drain_parasitic=0 antenna_parasitic=0
cantenna_p ant_p 0 {max(antenna_parasitic, 1e-21)}
cantenna_n ant_n 0 {max(antenna_parasitic, 1e-21)}
cgate_p xdut.xcore.gp 0 {max(gate_parasitic, 1e-21)}
cgate_n xdut.xcore.gn 0 {max(gate_parasitic, 1e-21)}
cgate_drain_p xdut.xcore.gp xdut.xcore.dp {max(gate_drain_parasitic, 1e-21)}
cgate_drain_n xdut.xcore.gn xdut.xcore.dn {max(gate_drain_parasitic, 1e-21)}

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
set best_gain = -1000
set best_bits = "0 0 0 0 0"

* BEST CODE BY AC
foreach bit4 0 1
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          alter vcode0 dc = $bit0 * $supply
          alter vcode1 dc = $bit1 * $supply
          alter vcode2 dc = $bit2 * $supply
          alter vcode3 dc = $bit3 * $supply
          alter vcode4 dc = $bit4 * $supply
          ac lin 1 915meg 915meg
          let gain = db(v(out_p) - v(out_n))
          if gain > $best_gain
            set best_gain = "$&gain"
            set best_bits = ( $bit0 $bit1 $bit2 $bit3 $bit4 )
          end
          destroy
        end
      end
    end
  end
end

alter vcode0 dc = $best_bits[1] * $supply
alter vcode1 dc = $best_bits[2] * $supply
alter vcode2 dc = $best_bits[3] * $supply
alter vcode3 dc = $best_bits[4] * $supply
alter vcode4 dc = $best_bits[5] * $supply
op
noise v(out_p, out_n) vemf lin 1 915meg 915meg 1
* OPERATING POINT OF ONE UNIT
let m1_vds_mv = 1000 * op1.v(xdut.xcore.dp)
let m1_vdsat_mv = 1000 * @m.xdut.xcore.xm1p1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1_gm_us = 1e6 * 22 * @m.xdut.xcore.xm1p1.msky130_fd_pr__nfet_01v8_lvt[gm]
let m2_vds_mv = 1000 * (op1.v(out_p) - op1.v(xdut.xcore.dp))
let m2_vdsat_mv = 1000 * @m.xdut.xcore.xm2p1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vcas_mv = 1000 * op1.v(xdut.vcas)
let vgb_mv = 1000 * op1.v(xdut.vgb)
print m1_vds_mv m1_vdsat_mv m1_gm_us m2_vds_mv m2_vdsat_mv vcas_mv vgb_mv

* SHARES OF F - 1
setplot noise1
let source = 4 * 1.380649e-23 * 290 * @rantenna[resistance] * (onoise_spectrum / inoise_spectrum)^2
let excess = onoise_spectrum^2 / source
let input = 0
let cascode = 0
foreach side p n
  foreach unit 1 2 3 4 5 6 7 8 9 10 11
    let input = input + onoise.m.xdut.xcore.xm1{$side}{$unit}.msky130_fd_pr__nfet_01v8_lvt^2
    let cascode = cascode + onoise.m.xdut.xcore.xm2{$side}{$unit}.msky130_fd_pr__nfet_01v8_lvt^2
  end
end
let neutraliser = 0
foreach side p n
  foreach unit 1a 1b 1c 2a 2b 2c 3a 3b 3c 4a 4b 4c 5a 5b 5c
    let neutraliser = neutraliser + onoise.m.xdut.xcore.xm3{$side}{$unit}.msky130_fd_pr__nfet_01v8_lvt^2
  end
end
let ladder = 0
foreach side p n
  foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let ladder = ladder + onoise_r.xdut.xcore.xr{$side}{$segment}.rbody^2 + onoise_r.xdut.xcore.xr{$side}{$segment}.rhead^2
  end
end
let switch = 0
foreach bit 0 1 2 3 4
  let switch = switch + onoise.m.xdut.xbank.xs{$bit}.msky130_fd_pr__nfet_01v8_lvt^2
end
let rectifier = onoise_r.xrectifier.r_p^2 + onoise_r.xrectifier.r_n^2
let load = onoise_r.xload.r_p^2 + onoise_r.xload.r_n^2
let trunk = onoise_r.xdut.r_trunk_p^2 + onoise_r.xdut.r_trunk_n^2
let share_input = input / source
let share_cascode = cascode / source
let share_neutraliser = neutraliser / source
let share_ladder = ladder / source
let share_switch = switch / source
let share_rectifier = rectifier / source
let share_load = load / source
let share_trunk = trunk / source
let share_rest = excess - share_input - share_cascode - share_neutraliser - share_ladder - share_switch - share_rectifier - share_load - share_trunk
let nf_db = 10 * log10(1 + excess)
print share_rectifier share_input share_load share_cascode share_ladder share_switch share_neutraliser share_trunk share_rest
print nf_db
echo "best_code_bits = $best_bits"
echo "gain_db = $best_gain"
.endc
.end
