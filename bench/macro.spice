* ============================================================================
* macro.spice  bluro with its kit-cell drivers and clk load
* ============================================================================
* The deck supplies the nodes supply (main rail source), logic (driver rail),
* en_in (enable command) and stby_in (standby command), and sets the trim
* code with alterparam code.
* A deck's .tran card may use frequency_stop, which follows the code.

.include cir/bluro.spice

* code bits
.param code = 0
.param c0   = {floor(code / 1)  - 2 * floor(code / 2)}
.param c1   = {floor(code / 2)  - 2 * floor(code / 4)}
.param c2   = {floor(code / 4)  - 2 * floor(code / 8)}
.param c3   = {floor(code / 8)  - 2 * floor(code / 16)}
.param c4   = {floor(code / 16) - 2 * floor(code / 32)}
.param c5   = {floor(code / 32) - 2 * floor(code / 64)}

* ----------------------------------------------------------------------------
* Frequency run length
* ----------------------------------------------------------------------------
* Thirteen periods: clk's first edge comes late in the first period, the
* ring settles within one more, ten are judged and one is spare. The period estimate scales the extracted
* core's typical period with the code, the corner's rppd sheet and MIM
* factors and the supply. It lies within 1.2% above the extracted core's
* periods at codes 0 and 63 at the three corners (CI run of commit a586ad0).
* A shorter run fails its amplitude check.
.param rc_corner       = {rsh_rppd / 260 * cap_cpara}
.param period_estimate = {325n * (1 + 0.67 * (rc_corner - 1)) * (1 + 0.008 * code) * (1 + 0.03 * (1.2 - vdd))}
.param frequency_stop  = {13 * period_estimate}

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
rsupply supply vdd 10
xdut    vdd 0 en stby t0 t1 t2 t3 t4 t5 clk bluro

* ----------------------------------------------------------------------------
* Enable, standby and trim code from kit cells
* ----------------------------------------------------------------------------
xen     en  en_in    logic 0 sg13g2_buf_1
xstby   stby stby_in logic 0 sg13g2_buf_1
vcode0  in0 0 {c0*vdd}
vcode1  in1 0 {c1*vdd}
vcode2  in2 0 {c2*vdd}
vcode3  in3 0 {c3*vdd}
vcode4  in4 0 {c4*vdd}
vcode5  in5 0 {c5*vdd}
xcode0  t0  in0      logic 0 sg13g2_buf_1
xcode1  t1  in1      logic 0 sg13g2_buf_1
xcode2  t2  in2      logic 0 sg13g2_buf_1
xcode3  t3  in3      logic 0 sg13g2_buf_1
xcode4  t4  in4      logic 0 sg13g2_buf_1
xcode5  t5  in5      logic 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* clk load: one buf_4 input and 100 fF of wire, the buffer on 50 fF of clock net
* ----------------------------------------------------------------------------
* An unloaded buf_4 output gave the fastest edge in the deck, and the
* extracted macro's code 59 run at typical stopped on it (Design failures,
* 10.2).
xload   clk_out clk  logic 0 sg13g2_buf_4
xwire   clk 0 cparasitic c=100f
xnet    clk_out 0 cparasitic c=50f
