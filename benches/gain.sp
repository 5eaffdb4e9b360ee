* gain: antenna EMF to differential output and core gates, every bank code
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
set best_boost = -1000
set best_code = -1
save v(out_p) v(out_n) v(xdut.xcore.gp) v(xdut.xcore.gn)

* SEARCH OVER THE BANK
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
          let code = 16 * $bit4 + 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
          let gain = db(v(out_p) - v(out_n))
          let boost = db(v(xdut.xcore.gp) - v(xdut.xcore.gn))
          echo "gain_code$&code = $&gain"
          if gain > $best_gain
            set best_gain = "$&gain"
            set best_boost = "$&boost"
            set best_code = "$&code"
          end
          destroy
        end
      end
    end
  end
end

echo "gain_db = $best_gain"
echo "boost_db = $best_boost"
echo "best_code = $best_code"
.endc
.end
