budget supply paths
.include spice/aurim_bias.spice
.include spice/aurim_mirror.spice
.include spice/aurim_fold.spice
.include spice/aurim_load.spice
.include spice/aurim_buffer.spice
.include benches/lib/frontend.spice
.param iin=100u
.csparam target={iin}

* one VDDA source for each block
* VCASP is a gate bias referred to VDDA, so the fold's VDDA rippled alone swings its cascodes
* by the whole ripple. The budget adds the VCASP injection to the fold's own ripple, and counts
* only VCASP's departure from VDDA as the VCASP path.
Vdda_bias vdda_bias 0 dc {vdd} ac 0
Vdda_fold vdda_fold 0 dc {vdd} ac 0
Vdda_buffer vdda_buffer 0 dc {vdd} ac 0
Vdomain domain 0 {vdd_domain}
Vpd pd 0 0

* front end as at the top level, with VCASP and LOAD open to injection
* Keep these lines the same as the top level's, including its estimate at X.
Iref ref 0 {iin}
Xsense sensed ref domain sense_source
Vin sensed sense 0
Xbias pd track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda_bias 0 aurim_bias
Xmirror sense x track vcasn clamp 0 aurim_mirror
Vcasp_injection vcasp_fold vcasp dc 0 ac 0
Xfold x load vcasp_fold pd_b vbp hold vdda_fold 0 aurim_fold
CWX x 0 2f
Xload load 0 aurim_load
Iload_injection 0 load dc 0 ac 0
Xbuffer load vout vout ibias pd_buf pd_b 0 cmp 0 0 0 0 0 0 0 vdda_buffer 0 aurim_buffer
Xadc vout adc_load

* load copy for the reference
Icopy 0 copy {100u / 2.15}
Xcopy copy 0 aurim_load

.control
save all

* trim the reference so that iin flows in
op
repeat 2
  let newref = @iref[dc] * target / i(vin)
  alter Iref dc = $&newref
  op
end
let iin = i(vin)
let expected = iin * v(copy) / (100u / 2.15) / 2.15
let error = 100 * (v(vout) / expected - 1)
let vcasn = v(vcasn)
echo "iin_ua = $&iin"
echo "op_output_error_pct = $&error"
echo "op_vcasn_v = $&vcasn"
echo "op_vcasp_v = $&v(vcasp)"

* refuse a dead or wrong operating point
if abs(error) < 2 & abs(iin / target - 1) < 0.005 & vcasn > 0.3
  foreach source vdda_bias vdda_fold vdda_buffer vcasp_injection iload_injection
    alter @{$source}[acmag] = 1

    * print each response as real and imaginary parts
    ac lin 1 1meg 1meg
    let vout_re = real(v(vout))
    let vout_im = imag(v(vout))
    let load_re = real(v(load))
    let load_im = imag(v(load))
    let vcasp_re = real(v(vcasp))
    let vcasp_im = imag(v(vcasp))
    echo "{$source}_vout_1mhz_re = $&vout_re"
    echo "{$source}_vout_1mhz_im = $&vout_im"
    echo "{$source}_load_1mhz_re = $&load_re"
    echo "{$source}_load_1mhz_im = $&load_im"
    echo "{$source}_vcasp_1mhz_re = $&vcasp_re"
    echo "{$source}_vcasp_1mhz_im = $&vcasp_im"
    ac lin 1 100meg 100meg
    let vout_re = real(v(vout))
    let vout_im = imag(v(vout))
    let load_re = real(v(load))
    let load_im = imag(v(load))
    let vcasp_re = real(v(vcasp))
    let vcasp_im = imag(v(vcasp))
    echo "{$source}_vout_100mhz_re = $&vout_re"
    echo "{$source}_vout_100mhz_im = $&vout_im"
    echo "{$source}_load_100mhz_re = $&load_re"
    echo "{$source}_load_100mhz_im = $&load_im"
    echo "{$source}_vcasp_100mhz_re = $&vcasp_re"
    echo "{$source}_vcasp_100mhz_im = $&vcasp_im"
    alter @{$source}[acmag] = 0
  end

  * ripple every supply at once, as the chain bench does
  alter @vdda_bias[acmag] = 1
  alter @vdda_fold[acmag] = 1
  alter @vdda_buffer[acmag] = 1
  ac lin 1 1meg 1meg
  let chain = -db(v(vout))
  echo "chain_psrr_1mhz_db = $&chain"
  ac lin 1 100meg 100meg
  let chain = -db(v(vout))
  echo "chain_psrr_100mhz_db = $&chain"
else
  echo "operating point not reached, so the rejection is reported as 0 dB"
  echo "chain_psrr_1mhz_db = 0"
  echo "chain_psrr_100mhz_db = 0"
end
.endc
.end
