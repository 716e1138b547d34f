* model bench: every code pair, one DC sweep for each code of ladder A
.include @HEADER@
.include @PARAMETERS@

vsupply vdd 0 {vdd}
iref 0 iref 1u
vpd pd 0 0
va5 a5 0 0
va4 a4 0 0
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
ndut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip

* Each code of ladder B takes two runs of points: the input first climbs through +alpha I_REF, then
* falls through -beta I_REF. Each climb starts FAR below (and each fall FAR above) both trips,
* where only one state exists, nears the window around the ideal trip in COARSE steps and crosses
* it in STEP. A sweep begun inside the hysteresis could settle in either state, and one large step
* toward a trip can let Newton jump to the other one.
vpoint point 0 0
vacode acode 0 0
bcode code 0 v = floor((v(point) + 0.5) / (2 * @POINTS@))
bwithin within 0 v = v(point) - 2 * @POINTS@ * v(code)
bdirection direction 0 v = v(within) < @POINTS@ - 0.5 ? 1 : -1
bstart start 0 v = (v(direction) > 0 ? v(acode) + 1 : v(code) + 1) / 64 - @HALF_WINDOW@
bindex index 0 v = v(direction) > 0 ? v(within) : v(within) - @POINTS@
bsignal 0 in i = v(direction) * 1e-6 * (v(index) < @COARSE@ - 0.5
+ ? -@FAR@ + (v(start) + @FAR@) * v(index) / @COARSE@
+ : v(start) + (v(index) - @COARSE@) * @STEP@)
bb5 b5 0 v = @VDD@ * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb4 b4 0 v = @VDD@ * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb3 b3 0 v = @VDD@ * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb2 b2 0 v = @VDD@ * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb1 b1 0 v = @VDD@ * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb0 b0 0 v = @VDD@ * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

.control
let half = 0.5 * @VDD@
let length = @POINTS@
let last = 128 * length - 1
let a = 0
while a < 64
  alter va5 dc = @VDD@ * (floor(a / 32) - 2 * floor(a / 64))
  alter va4 dc = @VDD@ * (floor(a / 16) - 2 * floor(a / 32))
  alter va3 dc = @VDD@ * (floor(a / 8) - 2 * floor(a / 16))
  alter va2 dc = @VDD@ * (floor(a / 4) - 2 * floor(a / 8))
  alter va1 dc = @VDD@ * (floor(a / 2) - 2 * floor(a / 4))
  alter va0 dc = @VDD@ * (a - 2 * floor(a / 2))
  alter vacode dc = $&a
  dc vpoint 0 $&last 1
  let state = v(out) gt half

  * per code of ladder B: the points before the first change of state, and the changes
  let b = 0
  while b < 64
    let first = 2 * b * length
    let climb = state[first, first + length - 1]
    let lows = length - mean(climb) * length
    let changes = mean(abs(climb[1, length - 1] - climb[0, length - 2])) * (length - 1)
    echo "up $&a $&b $&lows $&changes $&length"
    let fall = state[first + length, first + 2 * length - 1]
    let highs = mean(fall) * length
    let changes = mean(abs(fall[1, length - 1] - fall[0, length - 2])) * (length - 1)
    echo "down $&a $&b $&highs $&changes $&length"
    let b = b + 1
  end
  destroy all
  let a = a + 1
end
.endc
.end
