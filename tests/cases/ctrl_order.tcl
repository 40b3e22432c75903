# ==============================================================================
# ctrl_order.tcl  Known controller edges for the order checks
# ==============================================================================
# Each case: name, edges moved from their defaults {cycle node ns}, nodes left
# out of the deck, then the expected order_ps, clk_q_ns, wlen_ns and
# wen_after_rwl_ps, or "error" where ngspice must fail. Times are 50% crossings
# after the clock edge of the cycle, and "none" drops the edge. By default the
# clock crosses at 0.05 ns, every output toggles at 0.3 ns, and wlen, rwl and
# wen rise at 1.0, 1.2 and 1.5 ns. The checks read cycles 2, 3, 5 and 6, and
# a0 and we_q are the first and last outputs checked in cycle 3.

set cases {
    {nominal           {}                                 {} {700 0.25 0.95 300}}
    {late_first_output {{3 a0 0.75} {3 we_q 0.55}}        {} {250 0.70 0.95 300}}
    {late_last_output  {{3 a0 0.55} {3 we_q 0.75}}        {} {250 0.70 0.95 300}}
    {early_wlen_first  {{2 wlen 0.6} {6 wlen 0.8}}        {} {300 0.25 0.95 300}}
    {early_wlen_last   {{2 wlen 0.8} {6 wlen 0.6}}        {} {300 0.25 0.95 300}}
    {slow_wlen         {{5 wlen 1.4}}                     {} {700 0.25 1.35 300}}
    {data_after_wlen   {{5 din_q2 1.2}}                   {} {-200 1.15 0.95 300}}
    {late_rwl_first    {{3 rwl 1.35} {5 rwl 1.25}}        {} {700 0.25 0.95 150}}
    {late_rwl_last     {{3 rwl 1.25} {5 rwl 1.35}}        {} {700 0.25 0.95 150}}
    {stuck_select      {{3 sel1 none}}                    {} error}
    {wlen_after_window {{5 wlen 10.5}}                    {} error}
    {missing_clock     {{6 clk none}}                     {} error}
    {missing_node      {}                             {sel_b2} error}
}
