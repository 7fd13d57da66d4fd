romtherm_trim output amplifier loop gain into the sampling load
.include block.spice
.param ofs_code=256 gain_code=0

* loop broken at the inverting input by double injection
xota vdd 0 vofs inn vout pbias pcas pdi pdb rt_ota
vprobe vfb inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* trimmed output line at this temperature, for choosing the VOFS level
btarget target 0 v = 0.710 + 6e-3 * (temper - 25)

.csparam supply={vdd}

.control
foreach code 0 31
  alterparam gain_code = $code
  reset

  * VOFS that puts VOUT on the trimmed line, from one sweep of the source; VOUT is linear in
  * VOFS, and 50 mV steps take about a third of the time of 10 mV steps (14 against 41 s at ff_hot)
  dc vofs 0.85 1.3 0.05
  let miss = v(vout) - v(target)
  meas dc vofs_v when miss = 0
  alter vofs dc = vofs_v
  echo "gain_code = $code"
  echo "vofs_v = $&vofs_v"
  destroy all

  * the ADC's switch tracking (2 pF behind it) and open (holding), where VOUT loses the 2 pF
  foreach open 0 1
    if $open = 1
      alter vclock dc = 0
    else
      alter vclock dc = $&supply
    end
    echo "switch_open = $open"
    * about the ends and middle of the offset tree's impedance over codes and corners (0.13 to 2.1 MOhm)
    foreach source 150e3 700e3 3.3e6
      alter rofs = $source
      alter vprobe acmag = 1
      alter iprobe acmag = 0
      ac dec 40 100 1e8
      set voltage_plot = $curplot
      alter vprobe acmag = 0
      alter iprobe acmag = 1
      ac dec 40 100 1e8
      let tv = -{$voltage_plot}.v(vfb) / {$voltage_plot}.v(inn)
      let ti = -i(vprobe) / (i(vprobe) + 1)
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_db = vdb(loop)
      let loop_deg = 180 / pi * cph(loop)

      * every 0 dB crossing, and the worse margin of the first and the last
      let points = length(loop_db)
      let above = loop_db gt 0
      let upper = above[1, points - 1]
      let lower = above[0, points - 2]
      let zero_db_crossings = mean(abs(upper - lower)) * (points - 1)
      meas ac crossover_hz when loop_db = 0 fall = 1
      meas ac first_deg find loop_deg when loop_db = 0 fall = 1
      meas ac last_deg find loop_deg when loop_db = 0 fall = last
      let phase_margin_deg = 180 + first_deg
      if last_deg < first_deg
        let phase_margin_deg = 180 + last_deg
      end

      * gain margin where the phase first reaches -180 degrees, else at 100 MHz
      if vecmin(loop_deg) < -180
        meas ac loop_180_db find loop_db when loop_deg = -180 fall = 1
        let gain_margin_db = -loop_180_db
      else
        let gain_margin_db = -loop_db[points - 1]
      end
      let dc_loop_db = loop_db[0]
      echo "vofs_source_ohm = $source"
      print dc_loop_db crossover_hz phase_margin_deg gain_margin_db zero_db_crossings
      destroy all
    end
  end
end
.endc
.end
