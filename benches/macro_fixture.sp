* supplies, references, clock, enable and the control logic's reset around giar_adc and giar_ctrl
* The deck that includes this file adds the inputs inp and inn, the controller's subcircuit and
* the parameter grid_shift, which moves the two clock-timed grids later (0 but in a rerun).

* supply ramped from zero in 200 ns; references with their source impedance
* The supply is fed directly: a 1 ohm, 1 nF supply network stopped the run with a time step too
* small at the comparator strobe.
vdda vdda 0 pwl(0 0 200n {vdd})
vref vref_src 0 pwl(0 0 200n 0.5)
rref vref_src vref 5
cref vref 0 1n
vvcm vcm_src 0 pwl(0 0 200n 0.45)
rvcm vcm_src vcm 10
cvcm vcm 0 1n

* clock with 1 ns edges from 0.5 us, enable, and the control logic's reset
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 249n 500n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_src rst_n 1k

* Time-step grid. The points of these sources, which drive nothing of the macro, are breakpoints,
* and ngspice takes the first step after a breakpoint at a tenth of the gap to the next one. With
* points every 0.2 ns in the first ns after each clock edge, every 0.25 ns up to 4 ns after a rise
* and every 0.5 ns up to 4 ns after a fall, the cells that switch there are taken in steps of 20 to
* 200 ps. The rise keeps the finer points to 4 ns because at slow the loop comparator is strobed
* about 1.3 ns after it and regenerates until 2.1 to 3.7 ns, the longest for the smallest inputs. In
* larger steps the kit's OSDI transistor models, which have no voltage limiting, let the Newton
* iteration through a switching flop or latch diverge to NaN about once in a few hundred clock
* edges, and the run stops with a time step too small. The grid runs 50 ps behind the clock,
* because a grid point on a clock corner stopped a run at that corner. A second grid, once per
* 32 us conversion, covers 50 to 120 ns after the cycle-0 rise, where the cycle-0 decision is
* strobed at every corner.
vgrid grid 0 pwl(0n 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0
+ 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 250n 0 250.2n 0 250.4n 0 250.6n 0 250.8n 0 251n 0 251.5n 0
+ 252n 0 252.5n 0 253n 0 253.5n 0 254n 0 500n 0)
+ r=0 td={500.05e-9 + grid_shift}
rgrid grid 0 1k
vgrid0 grid0 0 pwl(0 0 50n 0 50.5n 0 51n 0 51.5n 0 52n 0 52.5n 0 53n 0 53.5n 0 54n 0 54.5n 0 55n 0
+ 55.5n 0 56n 0 56.5n 0 57n 0 57.5n 0 58n 0 58.5n 0 59n 0 59.5n 0 60n 0 60.5n 0 61n 0 61.5n 0 62n 0
+ 62.5n 0 63n 0 63.5n 0 64n 0 64.5n 0 65n 0 65.5n 0 66n 0 66.5n 0 67n 0 67.5n 0 68n 0 68.5n 0 69n 0
+ 69.5n 0 70n 0 70.5n 0 71n 0 71.5n 0 72n 0 72.5n 0 73n 0 73.5n 0 74n 0 74.5n 0 75n 0 75.5n 0 76n 0
+ 76.5n 0 77n 0 77.5n 0 78n 0 78.5n 0 79n 0 79.5n 0 80n 0 80.5n 0 81n 0 81.5n 0 82n 0 82.5n 0 83n 0
+ 83.5n 0 84n 0 84.5n 0 85n 0 85.5n 0 86n 0 86.5n 0 87n 0 87.5n 0 88n 0 88.5n 0 89n 0 89.5n 0 90n 0
+ 90.5n 0 91n 0 91.5n 0 92n 0 92.5n 0 93n 0 93.5n 0 94n 0 94.5n 0 95n 0 95.5n 0 96n 0 96.5n 0 97n 0
+ 97.5n 0 98n 0 98.5n 0 99n 0 99.5n 0 100n 0 100.5n 0 101n 0 101.5n 0 102n 0 102.5n 0 103n 0 103.5n 0
+ 104n 0 104.5n 0 105n 0 105.5n 0 106n 0 106.5n 0 107n 0 107.5n 0 108n 0 108.5n 0 109n 0 109.5n 0 110n
+ 0 110.5n 0 111n 0 111.5n 0 112n 0 112.5n 0 113n 0 113.5n 0 114n 0 114.5n 0 115n 0 115.5n 0 116n 0
+ 116.5n 0 117n 0 117.5n 0 118n 0 118.5n 0 119n 0 119.5n 0 120n 0 32u 0)
+ r=0 td={1.00005e-6 + grid_shift}
rgrid0 grid0 0 1k
* A third grid covers the EN rise and the control logic's reset release, where the enable buffers,
* the bias cells and the OTAs held in reset all start; without it the tt convert deck once stopped
* with a time step too small 1.1 ns after EN rose.
vgriden griden 0 pwl(0 0 250n 0 250.1n 0 250.2n 0 250.3n 0 250.4n 0 250.5n 0 250.6n 0 250.7n 0
+ 250.8n 0 250.9n 0 251n 0 251.1n 0 251.2n 0 251.3n 0 251.4n 0 251.5n 0 251.6n 0 251.7n 0 251.8n 0
+ 251.9n 0 252n 0 252.25n 0 252.5n 0 252.75n 0 253n 0 253.25n 0 253.5n 0 253.75n 0 254n 0 254.25n 0
+ 254.5n 0 254.75n 0 255n 0 255.25n 0 255.5n 0 255.75n 0 256n 0 260n 0 270n 0 280n 0 290n 0 300n 0
+ 300.2n 0 300.4n 0 300.6n 0 300.8n 0 301n 0 301.2n 0 301.4n 0 301.6n 0 301.8n 0 302n 0 303n 0
+ 304n 0 1u 0)
rgriden griden 0 1k

* A fourth grid, a point every ns of the supply ramp. Below about 0.6 V the logic's undecided
* nodes sit near mid-rail, where every gate has its highest gain, and the convert deck at slow
* stopped there with a time step too small at 92.5 ns, before any clock edge.
vgridup gridup 0 pwl(0n 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0
+ 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0 24n 0 25n 0 26n 0 27n 0 28n 0 29n 0
+ 30n 0 31n 0 32n 0 33n 0 34n 0 35n 0 36n 0 37n 0 38n 0 39n 0 40n 0 41n 0 42n 0 43n 0 44n 0 45n 0
+ 46n 0 47n 0 48n 0 49n 0 50n 0 51n 0 52n 0 53n 0 54n 0 55n 0 56n 0 57n 0 58n 0 59n 0 60n 0 61n 0
+ 62n 0 63n 0 64n 0 65n 0 66n 0 67n 0 68n 0 69n 0 70n 0 71n 0 72n 0 73n 0 74n 0 75n 0 76n 0 77n 0
+ 78n 0 79n 0 80n 0 81n 0 82n 0 83n 0 84n 0 85n 0 86n 0 87n 0 88n 0 89n 0 90n 0 91n 0 92n 0 93n 0
+ 94n 0 95n 0 96n 0 97n 0 98n 0 99n 0 100n 0 101n 0 102n 0 103n 0 104n 0 105n 0 106n 0 107n 0
+ 108n 0 109n 0 110n 0 111n 0 112n 0 113n 0 114n 0 115n 0 116n 0 117n 0 118n 0 119n 0 120n 0 121n 0
+ 122n 0 123n 0 124n 0 125n 0 126n 0 127n 0 128n 0 129n 0 130n 0 131n 0 132n 0 133n 0 134n 0 135n 0
+ 136n 0 137n 0 138n 0 139n 0 140n 0 141n 0 142n 0 143n 0 144n 0 145n 0 146n 0 147n 0 148n 0 149n 0
+ 150n 0 151n 0 152n 0 153n 0 154n 0 155n 0 156n 0 157n 0 158n 0 159n 0 160n 0 161n 0 162n 0 163n 0
+ 164n 0 165n 0 166n 0 167n 0 168n 0 169n 0 170n 0 171n 0 172n 0 173n 0 174n 0 175n 0 176n 0 177n 0
+ 178n 0 179n 0 180n 0 181n 0 182n 0 183n 0 184n 0 185n 0 186n 0 187n 0 188n 0 189n 0 190n 0 191n 0
+ 192n 0 193n 0 194n 0 195n 0 196n 0 197n 0 198n 0 199n 0 200n 0)
rgridup gridup 0 1k

.include circuits/giar_flash.sp
.include circuits/giar_adc.sp

xdut vdda 0 inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6 giar_adc
xctrl vdda 0 clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0 giar_ctrl_cosim

* XSPICE devices cut trtol to 1 by default, which multiplies the time points of the whole macro
.options method=gear reltol=1e-3 xtrtol=7
