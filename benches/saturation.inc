* Saturation margin of every bias device: the circuit that saturation.py simulates, after the
* sign-off header and netlist, with a control section of its own

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* Every device of bias_core, bias_mirror and bias_iref is judged. Left out, since they sit in
* triode or off by design and carry no bias current that a channel sees:
*   bias_core      power-down switches XPBN, XPNC, XPBP, XPCP and XPGM (off), told apart by their
*                  gates on ENA and ENAB
*   bias_iref      power-down switches XSG, XSP, XSS and XSN (off) and the base units' switch XNBS
*                  (triode), told apart by their gates on ENI and ENAB, the trim switches XNS0 to
*                  XNS5 (triode or off) by their gates on TRIM0 to TRIM5, and the units of every
*                  trim group whose switch is off at the bench's code, which carry no current
*   bias_startup   pull-up stack and sense (triode), injectors (off), master and filter detectors
*                  (xrm and xrf in triode against the xsm and xsf sinks, which sit at the
*                  opposite rail), the filter detector's low side xrl and xsl (the sink in
*                  triode) and its inverter XLP and XLN, hold gates and sink, bypass drive
*                  inverters (rail to rail), the ENA input stage XTP, XTH, XTS and XTN and the
*                  enable inverters XIP, XIN, XEP and XEN (rail to rail), power-down holds XPSN,
*                  XPRM and XPRL (off)
*   bias_filter    bypass transmission gate, off
* The replica devices are bench loads, printed apart as replica_margin_mv.
