#!/usr/bin/env bash
# Record runs outside CI: runs `signoff sim` on signoff/records/records.toml for each bench and
# corner of a record, in parallel (one run folder and one thread a run), and writes the figures
# that each run printed, or its failure, to doc/records/RECORD.md (a generated file).
#   tools/records.sh crossings | r4 | r6 | loss_law | ktable | trim_own | model | datasheet | detector | step | drawn | spread | absorber
set -uo pipefail
cd "$(dirname "$0")/.."
rec=${1:?record name}
cfg=signoff/records/records.toml
jobs_max=${JOBS:-8}
if [ "$rec" = step ]; then
  # the step limits (design notes W9): trimmed and whole as the sign-off runs them, beside the
  # same benches with the trim run stepped at 20 ps (trimmed_ref, whole_ref), at tt with the
  # mismatch rows' 8 samples, slow_hot and fast_cold; bench/step_record.py sets them side by side
  out=build/records/step
  rm -rf "$out"; mkdir -p "$out"
  signoff sim "$cfg" trimmed trimmed_ref --corner tt -j $(( jobs_max / 2 )) --out "$out/tt" > "$out/tt.log" 2>&1 &
  signoff sim "$cfg" whole whole_ref --corner tt --samples 0 -j 1 --out "$out/tt_whole" > "$out/tt_whole.log" 2>&1 &
  for c in slow_hot fast_cold; do
    signoff sim "$cfg" trimmed trimmed_ref whole whole_ref --corner $c --samples 0 -j $(( jobs_max / 4 )) \
      --out "$out/$c" > "$out/$c.log" 2>&1 &
  done
  wait
  python3 tools/side_by_side.py step "$out" > doc/records/step_limit.md || exit 1
  echo "wrote doc/records/step_limit.md"
  exit 0
fi
if [ "$rec" = spread ]; then
  # the spread of x after the one trim (design review K2, K8, K9): bench/spread.py (block runs at
  # the held code, no trim run) at the four corners, the crossings and tt and ff hot at high
  # supply and the temperature table's points (ss 1.08 V, tt 1.2 V, ff 1.32 V at -40, 27, 105 C);
  # then the trimmed die at the four corners, the crossings where it is trimmed and those points,
  # and bias_vdd at the four corners, for the goals;
  # tools/spread_record.py writes the record
  out=build/records/spread
  rm -rf "$out"; mkdir -p "$out"
  runs=""
  for c in tt slow_hot slow_cold fast_cold fast_hot_low slow_cold_high ss_passives_bcs ff_passives_wcs \
           tt_hot_high ff_hot_high ss_mid_low tt_cold tt_hot ff_mid_high; do runs+="spread:$c "; done
  for c in tt slow_hot slow_cold fast_cold fast_hot_low slow_cold_high tt_hot_high ff_hot_high \
           ss_mid_low tt_cold tt_hot ff_mid_high; do
    runs+="trimmed:$c "
  done
  for c in tt slow_hot slow_cold fast_cold; do runs+="bias_vdd:$c "; done
  for r in $runs; do
    b=${r%%:*}; c=${r##*:}
    while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do sleep 2; done
    signoff sim "$cfg" "$b" --corner "$c" --samples 0 -j 1 --out "$out/$b.$c" > "$out/$b.$c.log" 2>&1 &
  done
  wait
  python3 tools/spread_record.py "$out" > doc/records/spread.md || exit 1
  echo "wrote doc/records/spread.md"
  exit 0
fi
if [ "$rec" = drawn ]; then
  # the die on its drawn leaves against its schematics (design review J1): trimmed at tt with the
  # mismatch rows' 8 samples and at slow_hot, slow_cold and fast_cold, each drawn block's own row
  # and the detector benches, every run once with the schematics (--schematic) and once drawn;
  # tools/side_by_side.py drawn sets them side by side
  out=build/records/drawn
  rm -rf "$out"; mkdir -p "$out/sch" "$out/drw"
  for side in sch drw; do
    flag=""; [ $side = sch ] && flag=--schematic
    signoff sim signoff/sikar.toml trimmed --corner tt -j $(( jobs_max / 2 )) $flag \
      --out "$out/$side/tt" > "$out/$side/tt.log" 2>&1 &
  done
  wait
  for side in sch drw; do
    flag=""; [ $side = sch ] && flag=--schematic
    for c in slow_hot slow_cold fast_cold; do
      signoff sim signoff/sikar.toml trimmed --corner $c --samples 0 -j 1 $flag \
        --out "$out/$side/$c" > "$out/$side/$c.log" 2>&1 &
    done
    signoff sim signoff/sikar.toml det_transfer det_hold -j 1 $flag \
      --out "$out/$side/det" > "$out/$side/det.log" 2>&1 &
  done
  wait
  for side in sch drw; do
    flag=""; [ $side = sch ] && flag=--schematic
    for cb in strongarm:cmp_offset peak_det:det_quiet cgm_ref:cgm_iu kick:kick_step jinv:jinv_c; do
      signoff sim "signoff/${cb%%:*}.toml" "${cb##*:}" -j 1 $flag \
        --out "$out/$side/${cb##*:}" > "$out/$side/${cb##*:}.log" 2>&1 &
    done
  done
  wait
  python3 tools/side_by_side.py drawn "$out/sch" "$out/drw" > doc/records/drawn.md || exit 1
  echo "wrote doc/records/drawn.md"
  exit 0
fi
case $rec in
  crossings)  # each block's shortest bench at the crossings of the specification's ranges
    runs=""
    for b in startup bias_dc bias_vdd tail_margin pair_y filter_ac det_transfer det_hold cmp_offset; do
      for c in slow_cold fast_hot_low ss_passives_bcs ff_passives_wcs; do runs+="$b:$c "; done
    done
    # the whole filter after its trim where the budgets bind: fast and hot at low supply
    # (design review G3) and slow and cold at high supply (stability)
    runs+="trimmed:fast_hot_low trimmed:slow_cold_high"
    # and hot at high supply (design review K8), where a hot-side term would over-correct
    runs+=" trimmed:tt_hot_high trimmed:ff_hot_high"
    target=crossings
    what="Each block's shortest bench once at the crossings that the specification's ranges allow: slow and cold (slow_cold, ss 1.08 V -40 C), fast and hot at low supply (fast_hot_low, ff 1.08 V 105 C), and passives against transistors at the trim point (ss_passives_bcs: ss MOS with res and cap bcs; ff_passives_wcs: ff MOS with res and cap wcs); then the trimmed filter at fast_hot_low, at slow_cold_high (ss 1.32 V -40 C), and at tt and ff at 105 C and 1.32 V (tt_hot_high, ff_hot_high: design review K8)." ;;
  r4)
    runs="trimmed:tt trimmed:slow_hot r4_open1:tt r4_open1:slow_hot r4_open:tt r4_open:slow_hot"
    target=review-r4
    what="Design review R4: the trim (27 C, 1.2 V) with both ports at 50 ohm (trimmed), port 1 open (r4_open1) and both ports open (r4_open); the code is then held and the filter measured at 50 ohm at the corner." ;;
  r6)
    runs="trimmed:slow_hot trimmed:fast_cold r6_tc0:slow_hot r6_tc0:fast_cold r6_tc353:slow_hot r6_tc353:fast_cold"
    target=review-r6
    what="Design review R6: the resonators' loss temperature coefficient at +0.18 %/K (the design, trimmed), 0 (r6_tc0) and +0.353 %/K (r6_tc353), trimmed at 27 C and measured at the corner." ;;
  absorber)  # design notes T5: the port absorber, the mu >= 1 attempt that came closest
    runs="absorber:tt absorber:slow_hot absorber:slow_cold absorber:fast_cold"
    target=absorber-record
    what="Design notes T5, attempt 3 at mu >= 1 on this design: a series cap_cmim (11.5 um square) into rppd (49.9 ohm) to ground at each port, present in the trim at 27 C and 1.2 V and in the measurement at the corner (bench/trimmed.py --port-absorber): code, loss, bandwidth, mu_min and the stable region." ;;
  loss_law)  # design review H6: the trimmed die on three loss laws of the line, and the lines alone
    runs="fixture_law_flat:tt fixture_law_sqrtf:tt fixture_law_constq:tt"
    for c in tt slow_cold slow_hot fast_cold; do
      for b in trimmed law_sqrtf law_constq; do runs+=" $b:$c"; done
    done
    target=loss-law
    what="Design review H6: the resonators' loss law, each law with Q = 3.4 at 6.53 GHz and the same Z0 and f(lambda/2): series R' constant (the design's fixture, Q proportional to f; trimmed, fixture_law_flat), R' growing as sqrt(f) (skin effect; law_sqrtf, fixture_law_sqrtf) and as f (constant Q; law_constq, fixture_law_constq); a loss that grows with frequency moves the line's inductance with it (+1.2 and +1.6 % at 6 GHz, -2.9 and -4.0 % at 8 GHz against 6.53 GHz; fixture/resonator_sqrtf.spice and _constq.spice), which moves fc. The fixture_law rows give each line alone: Z0, Q at 6.53 GHz, f(lambda/2), its differential resonance and its differential conductance g_ms_F between the ends at F GHz. The trimmed rows give the die trimmed at 27 C and 1.2 V and measured at the corner (slow_cold has the least stable region): code, fc, bw, il, decay, nf and current, and the stability with other terminations: mu_min and where (mu_f_ghz), stable_gamma and where (gamma_f_ghz), the kick's decay with both ports at |Gamma| = 0.8 at the worst phases (gamma_decay_ns) and with both ports open (open_decay_ns, open_vpp_mv)." ;;
  ktable)  # design review H6: k against loss and the stable region
    runs="k_tradeoff:tt k_tradeoff:slow_hot k_tradeoff:slow_cold k_tradeoff:fast_cold"
    target=k-tradeoff
    what="Design review H6: the normal-mode fraction k against the passband and the stable region (bench/k_tradeoff.py): the die trimmed at 27 C and 1.2 V, then held in normal mode at the corner at the codes that give k = 0.40 ... 0.60 of the test-mode current at the trim code (kNN_eff: the fraction that code gives; the drawn k is 0.5): fc, bw, il, mu_min (1 to 14 GHz) and stable_gamma." ;;
  trim_own)
    runs="whole_own:tt whole_own:slow_hot whole_own:slow_cold whole_own:fast_cold"
    target=trim-own
    what="Design review G1: the whole circuit trimmed at each corner's own supply and temperature (bench/whole_own.sp), to state in the datasheet where a trim is valid; the product trims at 27 C and 1.2 V." ;;
  model)
    runs="model_codes:tt model_temps:tt model_temps:slow_hot model_temps:fast_cold"
    target=model-records
    what="The real-number model (model/sikar_model.sv), fitted from block runs at each corner: S21 in normal mode at every code 0 to 31 at tt (model_codes), and the die trimmed at 27 C and 1.2 V and then used from -40 to 105 C at the corner's supply (model_temps; il, fc, bw, x and stability at each temperature). Figures from the model." ;;
  detector)  # the full detector sweep on the whole die (design review R1), at the trim point
    runs="det_onset:tt det_onset:slow_hot det_onset:fast_cold"
    simargs="--at temp=27 --at vdd=1.2"
    target=detector-sweep
    what="Design review R1: the detector's decision against the small-signal onset on the whole die (bench/det_onset.py): codes onset-2 to onset+4 held in test mode, one trial step each, at 27 C and 1.2 V with each corner's process; the sign-off's rows read the same decision from the trimmed bench's own trim." ;;
  datasheet)
    runs="trimmed_wave:tt trimmed:slow_hot trimmed:slow_cold trimmed:fast_cold"
    target=datasheet
    what="The datasheet's curves: the trimmed filter's S21 at each corner (trimmed; trimmed_wave at tt also writes its trim run's waveform)." ;;
  *) echo "unknown record $rec"; exit 2 ;;
esac
out=build/records/$rec
rm -rf "$out"; mkdir -p "$out"
for r in $runs; do
  b=${r%%:*}; c=${r##*:}
  while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do sleep 2; done
  signoff sim "$cfg" "$b" --corner "$c" --samples 0 ${simargs:-} --out "$out/$b.$c" > "$out/$b.$c.log" 2>&1 &
done
wait
mkdir -p doc/records
{
  echo "# Record: $rec"
  echo
  echo "Generated by \`make $target\` (tools/records.sh) on $(date -u +%Y-%m-%d); schematic blocks, and the drawn blocks' extracted netlists where \`signoff/sikar.toml\` names their layout. $what"
  echo
  echo "| bench | corner | figures printed (or the failure) |"
  echo "|---|---|---|"
  for r in $runs; do
    b=${r%%:*}; c=${r##*:}
    cmdlog="$out/$b.$c/spec/$b/$c/command.log"
    if [ -f "$cmdlog" ] && grep -qE '^[A-Za-z_][A-Za-z0-9_]* = ' "$cmdlog"; then
      # a command bench: every figure that it printed
      line=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$cmdlog" | sed -E 's/ = /=/' | paste -sd' ' | sed 's/ /, /g')
    else
      line=$(grep -m1 -E "^$b $c( |:)" "$out/$b.$c.log" | sed -E "s/^$b $c[^:]*: //")
    fi
    [ -n "$line" ] || line="no figures: $(tail -n 2 "$out/$b.$c.log" | tr '\n' ' ')"
    echo "| $b | $c | ${line//|/\\|} |"
  done
} > "doc/records/$rec.md"
echo "wrote doc/records/$rec.md"
