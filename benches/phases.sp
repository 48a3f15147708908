QUOSIX phase map: which first stage each LO phase feeds, with the LO held static
.param flo=1e9
.param frf=1e9
.param vhalf=0
.param fblk=1e9 vblk=0
.include $ROOT/benches/fixture_rx.inc
.include $ROOT/benches/lo_static.inc
.csparam vddval={vdd}
.csparam frf={frf}

* With one LO phase held high, each LNA reaches one first stage through one quad. The
* voltage across each BB1 input at 1 GHz (the 14.7 pF there holds the virtual ground) then
* shows which stage the phase feeds and with which sign. Relative to BB1 A with lo1p high,
* the plan's map gives, for lo1p lo2p lo3p lo1n lo2n lo3n in turn:
*   A: +1 +1  0 -1 -1  0
*   B:  0 +1 +1  0 -1 -1
*   C: -1  0 +1 +1  0 -1

.control
set num_threads=1
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
echo "high = $&vddval" > phases.txt
foreach phase vlo1p vlo2p vlo3p vlo1n vlo2n vlo3n
  foreach other vlo1p vlo2p vlo3p vlo1n vlo2n vlo3n
    alter @$other[dc] = 0
  end
  alter @$phase[dc] = $&vddval
  ac lin 1 $&frf $&frf
  let ar = real(v(xrx.bap) - v(xrx.ban))
  let ai = imag(v(xrx.bap) - v(xrx.ban))
  let br = real(v(xrx.bbp) - v(xrx.bbn))
  let bi = imag(v(xrx.bbp) - v(xrx.bbn))
  let cr = real(v(xrx.bcp) - v(xrx.bcn))
  let ci = imag(v(xrx.bcp) - v(xrx.bcn))
  echo "$phase $&ar $&ai $&br $&bi $&cr $&ci" >> phases.txt
end
.endc
.end
