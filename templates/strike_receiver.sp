* receiver @K@: @RCV_CELL@ reading on @RCV_PIN@ (other inputs @RCV_SIDE@), loaded with @RCV_LOAD_1@ and @RCV_LOAD_2@
XRCV@K@_1 @RCV_NODES_1@ @RCV_CELL@
CRCV@K@_1 rcv@K@_1 0 @RCV_C1@
XRCV@K@_2 @RCV_NODES_2@ @RCV_CELL@
CRCV@K@_2 rcv@K@_2 0 @RCV_C2@
* its outputs: the first crossing of VDD/2 away from their held level and
* the last one back (a node pushed far past the rail kicks a receiver's
* output through its gate-drain capacitance in between)
.meas tran t_rcv@K@_1_1 WHEN v(rcv@K@_1)=@V_HALF@ @RCV_LEAD@=1
.meas tran t_rcv@K@_1_2 WHEN v(rcv@K@_1)=@V_HALF@ @RCV_TRAIL@=LAST
.meas tran t_rcv@K@_2_1 WHEN v(rcv@K@_2)=@V_HALF@ @RCV_LEAD@=1
.meas tran t_rcv@K@_2_2 WHEN v(rcv@K@_2)=@V_HALF@ @RCV_TRAIL@=LAST
