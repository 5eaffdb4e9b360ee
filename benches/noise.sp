* noise: noise figure at the best bank code, R_A as the source at 290 K
.param r_antenna=20
.include benches/bench_parts.spice
.include spice/maeboostlna.spice
.include benches/receive_chain.spice
vclock clock 0 0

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

* NOISE AT THAT CODE
* default solver, because KLU breaks .noise
alter vcode0 dc = $best_bits[1] * $supply
alter vcode1 dc = $best_bits[2] * $supply
alter vcode2 dc = $best_bits[3] * $supply
alter vcode3 dc = $best_bits[4] * $supply
alter vcode4 dc = $best_bits[5] * $supply
noise v(out_p, out_n) vemf lin 1 915meg 915meg
setplot noise1
let source_noise = 4 * 1.380649e-23 * 290 * @rantenna[resistance]
let nf = 10 * log10(1 + inoise_spectrum^2 / source_noise)
echo "nf_db = $&nf"
echo "gain_at_noise_code_db = $best_gain"
.endc
.end
