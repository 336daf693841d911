* mirror_mm: the data and reference mirrors, the bias block and the keep-alive, DC, for mismatch samples
* The reference mirror takes 10 uA at IREF (read by vmref); its OA and OB feed the reference and zero integrators'
* summing nodes (0.4 V, behind ammeters). The keep-alive's IKA flows into IN, held at PWR 1.2 V by vpwr, and a
* copy of that current (fka) joins the sense current into the data mirror, as the feedback device carries both; the
* keep-alive's IKC and the data mirror's OA meet at the data integrator's summing node (iod, 0.4 V). At each level
* (10 % and 100 % of the 10 uA full scale) the data mirror runs its output pairs 0 to 9, one integration's states,
* and their average is taken. With r = OA / IN of each mirror, the held output's error splits into
*   gain term  100 (r_data / r_ref - 1)                                              ratio_err_pct
*   zero term  100 ((r_data IKA - IKC) / OA_ref - (OB_ref / OA_ref - 1/2))   % FS   zero_err_pct_fs
* printed at each level (ratio10_err_pct, ratio100_err_pct, zero10_err_pct_fs, zero100_err_pct_fs) and as the
* level of larger magnitude, signed; also ika_ua. A current off its operating point (IREF, IKA, the data mirror's
* input) or a pair that its select does not reach is an error, and the run prints no figure.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.param vdd=1.8
.param level=10
.param pair=0
vdd vdd 0 {vdd}

* ---- reference mirror and bias ----
irf vdd grefs 10u
* 20 Mohm of source resistance, as in the channel: it gives IREF a DC path at the first operating point
rirf grefs 0 20meg
vmref grefs gref 0
xref gref ior ioz vcnr 0 mirror_ref
vmior ior_s ior 0
vior ior_s 0 0.4
vmioz ioz_s ioz 0
vioz ioz_s 0 0.4
xbias gref vcn vcnr ibvg ibtr ibid ibir ibiz ibcmp vdd 0 bias
xl1 ibvg ibvg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ibtr ibtr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 ibid ibid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 ibir ibir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 ibiz ibiz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- keep-alive ----
vpwr in 0 1.2
xka gref vcnr in ikc vdd 0 keepalive
vmikc ikc iod 0

* ---- data mirror: the sense current and the keep-alive's copy in, OA at the summing node ----
isense vdd minds {level*0.1u}
fka vdd minds vpwr 1
vmind minds mind 0
.param s0v={vdd*(1-min(abs(pair-0),1))} s1v={vdd*(1-min(abs(pair-1),1))} s2v={vdd*(1-min(abs(pair-2),1))}
.param s3v={vdd*(1-min(abs(pair-3),1))} s4v={vdd*(1-min(abs(pair-4),1))} s5v={vdd*(1-min(abs(pair-5),1))}
.param s6v={vdd*(1-min(abs(pair-6),1))} s7v={vdd*(1-min(abs(pair-7),1))} s8v={vdd*(1-min(abs(pair-8),1))}
.param s9v={vdd*(1-min(abs(pair-9),1))} s10v={vdd*(1-min(abs(pair-10),1))}
vs0 s0 0 {s0v}
vs1 s1 0 {s1v}
vs2 s2 0 {s2v}
vs3 s3 0 {s3v}
vs4 s4 0 {s4v}
vs5 s5 0 {s5v}
vs6 s6 0 {s6v}
vs7 s7 0 {s7v}
vs8 s8 0 {s8v}
vs9 s9 0 {s9v}
vs10 s10 0 {s10v}
xmd mind iod s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 vcn vdd 0 mirror
vmiod iod_s iod 0
viod iod_s 0 0.4

.control
set num_threads=1
set fail = 0
set rw = 0
set zw = 0
foreach lv 10 100
  alterparam level = $lv
  set asum = 0
  foreach k 0 1 2 3 4 5 6 7 8 9
    alterparam pair = $k
    reset
    op
    let vddv = v(vdd)
    let oad = i(vmiod) + i(vmikc)
    let rk = oad / i(vmind)
    let asum_n = $asum + rk
    set asum = "$&asum_n"
    if v(xmd.sb$k) gt vddv/2
      echo "Error: pair $k is selected but its select inverter reads $&v(xmd.sb$k) V"
      set fail = 1
    end
    let iwant = $lv*0.1e-6 + i(vpwr)
    if abs(i(vmind)/iwant - 1) gt 0.005
      echo "Error: $&i(vmind) A enters the data mirror, not the sense current and the keep-alive ($&iwant A)"
      set fail = 1
    end
  end
  let ika = i(vpwr)
  let ikc = i(vmikc)
  let iref_in = i(vmref)
  let rd = $asum / 10
  let rr = i(vmior) / iref_in
  let zb = i(vmioz) / i(vmior)
  let gterm = 100 * (rd / rr - 1)
  let zterm = 100 * ((rd * ika - ikc) / i(vmior) - (zb - 0.5))
  echo "mirror_mm level $lv %: r_data $&rd, r_ref $&rr, OB/OA $&zb, ika $&ika A, ikc $&ikc A, iref $&iref_in A, mind $&v(mind) V, gain term $&gterm %, zero term $&zterm % FS"
  if (ika lt 1.5e-6) or (ika gt 2.5e-6)
    echo "Error: keep-alive current $&ika A, design 2 uA"
    set fail = 1
  end
  if abs(iref_in/10e-6 - 1) gt 0.01
    echo "Error: $&iref_in A enters the reference mirror, not 10 uA"
    set fail = 1
  end
  if v(mind) gt 0.7
    echo "Error: the data mirror's input at $&v(mind) V, over the 0.7 V the feedback device can leave it"
    set fail = 1
  end
  set g$lv = "$&gterm"
  set z$lv = "$&zterm"
  if abs(gterm) gt abs($rw)
    set rw = "$&gterm"
  end
  if abs(zterm) gt abs($zw)
    set zw = "$&zterm"
  end
  set ika_s = "$&ika"
end
if $fail = 1
  quit 1
end
let ika_ua = $ika_s * 1e6
echo "ratio10_err_pct = $g10"
echo "ratio100_err_pct = $g100"
echo "zero10_err_pct_fs = $z10"
echo "zero100_err_pct_fs = $z100"
echo "ratio_err_pct = $rw"
echo "zero_err_pct_fs = $zw"
echo "ika_ua = $&ika_ua"
.endc
.end
