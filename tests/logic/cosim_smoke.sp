Aurgate logic d_cosim smoke test

.param vdd=1.2
.include $ROOT/spice/logic_cosim.spice

* Supplies and clocks
vddd vddd 0 {vdd}
vlow low 0 0
vcapture capture 0 pulse(0 {vdd} 2.975n 50p 50p 0.95n 4n)
vstrobe strobe 0 pulse(0 {vdd} 1.775n 50p 50p 1.95n 4n)
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})

* Group decisions
* Samples of 4 ns: level 5, level 19, overrange, level 7 with b8 late, level 0
vgroup0 glow 0 pwl(0 0 2.2n 0 2.25n {vdd} 3.4n {vdd} 3.45n 0)
vgroup2 gmid 0 pwl(0 0 6.2n 0 6.25n {vdd} 7.4n {vdd} 7.45n 0)
vgroup3 gtop 0 pwl(0 0 10.2n 0 10.25n {vdd} 11.4n {vdd} 11.45n 0)

* Boundary rails
vbp8 bp8 0 pwl(0 0 5.0n 0 5.05n {vdd} 11.4n {vdd} 11.45n 0)
vbp16 bp16 0 pwl(0 0 5.0n 0 5.05n {vdd} 11.4n {vdd} 11.45n 0)
vbp24 bp24 0 pwl(0 0 9.0n 0 9.05n {vdd} 11.4n {vdd} 11.45n 0)
vbn8 bn8 0 pwl(0 0 1.0n 0 1.05n {vdd} 3.4n {vdd} 3.45n 0
+ 14.8n 0 14.85n {vdd} 15.4n {vdd} 15.45n 0 17.0n 0 17.05n {vdd} 19.4n {vdd} 19.45n 0)
vbn16 bn16 0 pwl(0 0 1.0n 0 1.05n {vdd} 3.4n {vdd} 3.45n 0
+ 13.0n 0 13.05n {vdd} 15.4n {vdd} 15.45n 0 17.0n 0 17.05n {vdd} 19.4n {vdd} 19.45n 0)
vbn24 bn24 0 pwl(0 0 1.0n 0 1.05n {vdd} 3.4n {vdd} 3.45n 0 5.0n 0 5.05n {vdd} 7.4n {vdd} 7.45n 0
+ 13.0n 0 13.05n {vdd} 15.4n {vdd} 15.45n 0 17.0n 0 17.05n {vdd} 19.4n {vdd} 19.45n 0)

xlogic glow glow glow glow glow low low low
+ low low low low low low low low
+ gmid gmid gmid low low low low low
+ gtop gtop gtop gtop gtop gtop gtop gtop
+ bp8 bp16 bp24 bn8 bn16 bn24 capture strobe rst_n
+ d0 d1 d2 d3 d4 ovr b8 b16 b24 vddd 0 logic_cosim

* Weigh the outputs into one word: D + 32 OVR + 64 B
bword word 0 v = (v(d0) > {vdd/2}) + 2 * (v(d1) > {vdd/2}) + 4 * (v(d2) > {vdd/2})
+ + 8 * (v(d3) > {vdd/2}) + 16 * (v(d4) > {vdd/2}) + 32 * (v(ovr) > {vdd/2})
+ + 64 * (v(b8) > {vdd/2}) + 128 * (v(b16) > {vdd/2}) + 256 * (v(b24) > {vdd/2})

.control
set num_threads=1
tran 5p 24n
let failures = 0

* Read each word one capture edge after the sample's own
* A failed measure keeps the old value, so the word is cleared first.
let word_read = -1
meas tran word_read find v(word) at=2.5n
if abs(word_read - 0) < 0.5
  echo "in reset at 2.5ns: word 0"
else
  echo "FAIL in reset at 2.5ns: word $&word_read, expected 0"
  let failures = failures + 1
end
let word_read = -1
meas tran word_read find v(word) at=7.5n
if abs(word_read - 5) < 0.5
  echo "level 5 at 7.5ns: word 5"
else
  echo "FAIL level 5 at 7.5ns: word $&word_read, expected 5"
  let failures = failures + 1
end
let word_read = -1
meas tran word_read find v(word) at=11.5n
if abs(word_read - 211) < 0.5
  echo "level 19 at 11.5ns: word 211"
else
  echo "FAIL level 19 at 11.5ns: word $&word_read, expected 211"
  let failures = failures + 1
end
let word_read = -1
meas tran word_read find v(word) at=15.5n
if abs(word_read - 511) < 0.5
  echo "overrange at 15.5ns: word 511"
else
  echo "FAIL overrange at 15.5ns: word $&word_read, expected 511"
  let failures = failures + 1
end
let word_read = -1
meas tran word_read find v(word) at=19.5n
if abs(word_read - 8) < 0.5
  echo "level 7, b8 late at 19.5ns: word 8"
else
  echo "FAIL level 7, b8 late at 19.5ns: word $&word_read, expected 8"
  let failures = failures + 1
end
let word_read = -1
meas tran word_read find v(word) at=23.5n
if abs(word_read - 0) < 0.5
  echo "level 0 at 23.5ns: word 0"
else
  echo "FAIL level 0 at 23.5ns: word $&word_read, expected 0"
  let failures = failures + 1
end
echo "smoke_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
