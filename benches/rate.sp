interspike interval against input current at one reset current and steering mode
.include fixture.spice
.param ref_start=1
.param reset=60

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset {reset*0.25e-9}
Rreset vdd ireset 1T

.ic v(mem)=0.65
.save v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(xn.cmp_out)

.control
set wr_singlescale
set wr_vecnames

let half = @vdd[dc] / 2
let wanted = 5
let longest = 400e-6

* Each point stops at its fifth spike, or once the membrane stands still
* for a whole watch with spike low (silent) or high (latched).
foreach input 5 10 15 20 30 40 50 60 70 80 100 120 130 140 150 200 300 500 1000
  let amps = $input * 1e-9
  alter isyn dc=$&amps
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

  echo "rate point $input nA: outcome $&outcome after $&spikes spikes at $&now s"
  wrdata rate_{$input}.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire) v(xn.cmp_out)
  reset
end
.endc
.end
