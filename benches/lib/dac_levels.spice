* settled output of each bias DAC at every code, with the half element off as during the six bit
* readings and on as during the two final-code readings; one dc sweep of the code offset a cell and
* half state, so each code starts from the last one's solution (separate operating points fell back
* to transient ones at ss_cold and took ten minutes)
RSP 0 rfin_p 25
RSN 0 rfin_n 25
RL rfout_p rfout_n 50

.control
set num_threads=1
set noaskquit

* each search runs with its own cell released and the other held; the half element is printed as
* half a code
foreach hp 1 0
  alterparam mode = $hp
  foreach half 0 1
    alterparam hhalf = $half
    alterparam lhalf = $half
    reset
    if $hp
      dc VHCODE 0 63 1
      let level = v(xdut.vb_hp)
      let swept = v(hcode)
    else
      dc VLCODE 0 63 1
      let level = v(xdut.vb_lp)
      let swept = v(lcode)
    end
    * a point that did not converge at once is reached through extra sweep values; only the integer codes are printed
    let k = 0
    while k < length(swept)
      let code = floor(swept[k] + 0.5)
      let point = code + 0.5*$half
      let lv = level[k]
      if abs(swept[k] - code) < 1e-6
        if $hp
          echo "dac_point hp $&point $&lv"
        else
          echo "dac_point lp $&point $&lv"
        end
      end
      let k = k + 1
    end
  end
end
.endc
