membrane and feedback codes at one threshold and reset, test input
.include fixture.spice
.param ref_start=1
.param threshold=0.7
.param reset=60

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset {reset*0.25e-9}
Rreset vdd ireset 1T

* carries the threshold into the control section, which cannot read parameters
Vthreshold threshold 0 {threshold}
Rthreshold threshold 0 1G

.ic v(mem)={threshold-0.05}
.save v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(xn.cmp_out)

.control
set wr_singlescale
set wr_vecnames

let half = @vdd[dc] / 2
let wanted = 5
let longest = 150e-6

* Each pair is membrane code times 16 plus feedback code: every membrane code
* at feedback 1010, then every other feedback code at membrane 0111.
foreach pair 10 26 42 58 74 90 106 122 138 154 170 186 202 218 234 250 113 114 115 116 117 118 119 120 121 123 124 125 126 127
  let membrane = floor($pair / 16)
  let feedback = $pair - 16 * membrane
  let level = @vthreshold[dc]
  alter vthr_source dc=$&level
  let code = membrane
  let bit = code - 2 * floor(code / 2)
  alter ecm0 gain=$&bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter ecm1 gain=$&bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter ecm2 gain=$&bit
  let code = floor(code / 2)
  alter ecm3 gain=$&code
  let code = feedback
  let bit = code - 2 * floor(code / 2)
  alter ecf0 gain=$&bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter ecf1 gain=$&bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter ecf2 gain=$&bit
  let code = floor(code / 2)
  alter ecf3 gain=$&code

  let spikes = 0
  let high = 0
  let outcome = 0
  let marked = 0
  let mark = 0
  let watch = 3e-6
  delete all
  stop when v(spike) > $&half
  stop when time > $&watch
  tran 5n $&longest

  while outcome = 0
    let last = length(time) - 1
    let now = time[last]
    let level = v(mem)[last]
    let changed = 0
    if now > longest - 1e-9
      let outcome = 4
    else
      if high = 0
        if v(spike)[last] > half
          let spikes = spikes + 1
          let changed = 1
          let high = 1
          if spikes >= wanted
            let outcome = 1
          end
        else
          if marked = 1
            if level - mark < 1e-3
              let outcome = 3
            end
          end
        end
      else
        if v(spike)[last] < half
          let changed = 1
          let high = 0
        else
          if marked = 1
            if level - mark > -1e-3
              let outcome = 2
            end
          end
        end
      end
    end

    if outcome = 0
      * The first watch after an edge only marks the level, because the
      * kick and the slow rise of fire are still moving the membrane.
      if changed = 1
        let marked = 0
        let watch = now + 3e-6
      else
        let marked = 1
        let mark = level
        let watch = now + 10e-6
      end
      delete all
      if high = 0
        stop when v(spike) > $&half
      else
        stop when v(spike) < $&half
      end
      stop when time > $&watch
      resume
    end
  end

  set membrane_name = "$&membrane"
  set feedback_name = "$&feedback"
  echo "code point $membrane_name $feedback_name: outcome $&outcome after $&spikes spikes at $&now s"
  wrdata codes_{$membrane_name}_{$feedback_name}.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(xn.cmp_out)
  reset
end
.endc
.end
