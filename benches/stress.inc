.param ramp=1u
.param near={abs(vdd - line_high) < abs(vdd - line_low) ? line_high : line_low}
.param far={abs(vdd - line_high) < abs(vdd - line_low) ? line_low : line_high}

* SUPPLY AND REFERENCE
* The supply starts dead and ramps to vdd. From 90 us it moves to the nearer end of the line range,
* steps to the far end at 100 us and back at 110 us, 1 us each way.
vsup vin 0 pwl(0 0 {ramp} {vdd} 90u {vdd} 90.5u {near} 100u {near} 101u {far} 110u {far} 111u {near})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* Low-power mode from 60 to 80 us. lpm comes from a logic rail that can't rise above vin.
vlowpower lowpower 0 pwl(0 0 60u 0 60.01u 1 80u 1 80.01u 0)
bmode mode 0 v = v(lowpower)*min(v(vin), {logic})
rmode mode lpm 1k

* LOAD
* edges at 40 and 50 us
iload vout 0 pwl(0 0 30u 0 31u {ilow} 40u {ilow} 40.1u {ihigh} 50u {ihigh} 50.1u {ilow})
cload vout 0 100p

* TIME GRID
* Each source puts a breakpoint every 2 ns (its corners, one pulse every four) over a window after
* an edge, so the step is fine only there. A 50 ns step through start-up missed a 3.7 V spike 0.5 us
* into the 1.2 V regulator's ramp.
.param grid=2n
vgridramp gridramp 0 pulse(0 1 0 {grid} {grid} {grid} {4*grid} {ceil(10u/(4*grid))})
vgridload gridload 0 pulse(0 1 40u {grid} {grid} {grid} {4*grid} {ceil(400n/(4*grid))})
vgridunload gridunload 0 pulse(0 1 50u {grid} {grid} {grid} {4*grid} {ceil(400n/(4*grid))})
vgridsleep gridsleep 0 pulse(0 1 60u {grid} {grid} {grid} {4*grid} {ceil(200n/(4*grid))})
vgridwake gridwake 0 pulse(0 1 80u {grid} {grid} {grid} {4*grid} {ceil(200n/(4*grid))})
vgridnear gridnear 0 pulse(0 1 90u {grid} {grid} {grid} {4*grid} {ceil(700n/(4*grid))})
vgridfar gridfar 0 pulse(0 1 100u {grid} {grid} {grid} {4*grid} {ceil(1.3u/(4*grid))})
vgridback gridback 0 pulse(0 1 110u {grid} {grid} {grid} {4*grid} {ceil(1.3u/(4*grid))})

.control
* The flattened netlist names every device with its terminal nodes, so a device added later is read too.
listing e > stress_listing.txt
* every node voltage, without the kit's internal body nodes
save all nointernals
tran 10n 120u 0 50n uic
set filetype=binary
write stress.raw
.endc
