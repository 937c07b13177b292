guaranteedcutoff tuning line: AC at eight forced codes

.include $ROOT/ip/gc_analog.spice
.include $ROOT/ip/gc_biquad.spice
.include $ROOT/ip/gc_master.spice

.include $ROOT/benches/forced_filter.spice

.control
set wr_singlescale
foreach code 0 9 18 27 36 45 54 63
  alterparam codef=$code
  reset
  * as in the lpf bench: where Newton and its stepping fail, a transient operating point
  * in 10 ns steps; ngspice's default 100 ns step stopped at code 9 at tt
  optran 1 1 1 10n 20u 0
  ac dec 40 100k 100Meg
  let hmag = abs(v(outp) - v(outn))
  wrdata ac_$code hmag
  destroy all
end
.endc
.end
