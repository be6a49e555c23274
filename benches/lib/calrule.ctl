*ng_script
* calrule.ctl -- the calibration rule's measurement and choice (architecture.md, section 4).
* A bench script, not part of the IP.
*
* The rule: at the run's process, supply and passives and at 27 C, 20 MHz mode (bw10 = 0,
* iref 8 uA), the stage is simulated (.ac) with cal = 0 and cal = 1, and the bit whose
* low-pass -3 dB corner lies nearer 20 MHz on a log scale is kept. The deck sets the
* temperature, the mode and the bit and runs the .ac (ac dec 200 10k 300meg, the ADC front
* ends held in track); this script reads the .ac and makes the choice, so that every bench
* that needs the bit (ac, noise, func, cfg) applies the rule in the same way.
* A deck sets, once in its .control,
*   setcs sourcepath = ( $ROOT/benches/lib )
* ($ROOT is the project's root, which signoff writes into the deck) and then calls it by name:
*   calrule.ctl corner     on the current .ac plot (vectors frequency, v(outp), v(outn) and
*                          v(sig), the source's open-circuit voltage): the differential gain
*                          gdb = db(v(outp, outn) / v(sig)) and from it, as vectors in that plot,
*                            cr_npt  the number of points of the sweep; when it is under 10
*                                    (no .ac plot, a failed analysis) nothing else is computed
*                                    and the others keep 0: the deck reports the failure
*                            cr_g2   gain at 2 MHz, dB (linear in dB against log f between
*                                    the last point below 2 MHz and the first at or above it)
*                            cr_flp  low-pass -3 dB corner, Hz: the first frequency above
*                                    2 MHz where the gain falls below cr_g2 - 3 dB (0: none
*                                    up to the sweep's end)
*                            cr_fhp  high-pass -3 dB corner, Hz: the same searching downward
*                                    from 2 MHz (0: none down to the sweep's start)
*                          crossings interpolated linearly in dB against log f
*   calrule.ctl choose FC0 FC1
*                          FC0, FC1: the low-pass corners with cal = 0 and cal = 1 at 27 C,
*                          in Hz, both above 0 (the deck checks that they were found). Sets the
*                          variable cal_bit to 1 when |ln(FC1 / 20 MHz)| < |ln(FC0 / 20 MHz)|,
*                          else to 0 (a tie keeps cal = 0, the reset state)
* Nothing here prints a line of the form name = number: the decks print their figures.
* The first line *ng_script makes ngspice run this file as commands on the loaded circuit.
.control
strcmp cr_c $argv[1] corner
strcmp cr_h $argv[1] choose
if $cr_c <> 0 and $cr_h <> 0
  echo "ERROR: calrule.ctl: unknown mode $argv[1] (corner or choose)"
  quit 1
end

if $cr_c = 0
  let cr_npt = 0
  let cr_g2 = 0
  let cr_flp = 0
  let cr_fhp = 0
  * a failed let keeps the 0 above
  let cr_npt = length(frequency)
  if cr_npt >= 10
    let cr_f = real(frequency)
    let cr_gdb = db((v(outp) - v(outn)) / v(sig))
    * gain at 2 MHz: between the last point below and the first point at or above it
    let cr_i2 = 0
    let cr_k = 1
    while cr_k < cr_npt
      if cr_f[cr_k] >= 2e6
        let cr_i2 = cr_k
        break
      end
      let cr_k = cr_k + 1
    end
    let cr_x = ln(2e6 / cr_f[cr_i2-1]) / ln(cr_f[cr_i2] / cr_f[cr_i2-1])
    let cr_g2 = cr_gdb[cr_i2-1] + cr_x * (cr_gdb[cr_i2] - cr_gdb[cr_i2-1])
    let cr_thr = cr_g2 - 3
    * low-pass corner: first fall through the threshold above 2 MHz
    let cr_k = cr_i2
    while cr_k < cr_npt
      if cr_gdb[cr_k] < cr_thr
        let cr_x = (cr_gdb[cr_k-1] - cr_thr) / (cr_gdb[cr_k-1] - cr_gdb[cr_k])
        let cr_flp = cr_f[cr_k-1] * exp(cr_x * ln(cr_f[cr_k] / cr_f[cr_k-1]))
        break
      end
      let cr_k = cr_k + 1
    end
    * high-pass corner: first fall through the threshold below 2 MHz, searching downward
    let cr_k = cr_i2 - 1
    while cr_k > 0
      if cr_gdb[cr_k-1] < cr_thr
        let cr_x = (cr_gdb[cr_k] - cr_thr) / (cr_gdb[cr_k] - cr_gdb[cr_k-1])
        let cr_fhp = cr_f[cr_k] * exp(-cr_x * ln(cr_f[cr_k] / cr_f[cr_k-1]))
        break
      end
      let cr_k = cr_k - 1
    end
  end
end

if $cr_h = 0
  if $argc < 3
    echo "ERROR: calrule.ctl choose needs the two corners FC0 FC1 (Hz)"
    quit 1
  end
  let cr_fc0 = $argv[2]
  let cr_fc1 = $argv[3]
  if cr_fc0 <= 0 or cr_fc1 <= 0
    echo "ERROR: calrule.ctl choose: a corner is not above 0 ($argv[2], $argv[3] Hz)"
    quit 1
  end
  let cr_d0 = abs(ln(cr_fc0 / 20e6))
  let cr_d1 = abs(ln(cr_fc1 / 20e6))
  if cr_d1 < cr_d0
    set cal_bit = 1
  else
    set cal_bit = 0
  end
end
.endc
