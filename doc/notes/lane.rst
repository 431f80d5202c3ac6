Lane supply lost on the long instance line
    The first transistor lane drew only the 10 uA reference from vdd, and every internal supply sat at 0 V. On the
    rx_lane instance line, 141 nodes long, ngspice 45 turned the node vdd into the expression ``{vdd}`` because a
    parameter of the same name exists, so the lane's supply port went to a new, floating node. Short instance lines
    are not affected. The lane deck now names its supply node ``supply``.
