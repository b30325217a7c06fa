charge on the whole mem net for each membrane code, and the driven feedback capacitance
.include fixture.spice
.param ref_start=1

Vdd vdd 0 {vdd}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

* mem forced from 0.7 V down to 0.25 V, the range of the kick at the fall of fire
* vthr is raised to 1.2 V so that the comparator stays low and fire never
* moves, with the pair in the state it has just after a spike.
Vmem mem 0 PWL(0 0.7 1u 0.7 1.005u 0.25)

* feedback array alone, mem held at 0.7 V, fire falling from vdd like inv2
xfeedback_alone vdd 0 fb_mem fb_fire cf0 cf1 cf2 cf3 feedback_array
Vfb_mem fb_mem 0 0.7
Vfb_fire fb_fire 0 PWL(0 {vdd} 1u {vdd} 1.005u 0)

.save v(vdd) v(mem) v(fb_fire) i(vmem) i(vfb_mem)

.control
set wr_singlescale
set wr_vecnames
set suffix = .txt
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alterparam cm0=$bit0
        alterparam cm1=$bit1
        alterparam cm2=$bit2
        alterparam cm3=$bit3
        reset
        alter vthr_source dc=1.2
        tran 1n 1.6u
        wrdata charge_$bit3$bit2$bit1$bit0$suffix v(vdd) v(mem) v(fb_fire) i(vmem) i(vfb_mem)
      end
    end
  end
end
.endc
.end
