* One wavefront in each ring, parked at node 0 as the start device leaves it. The bias is solved around it.
.ic v(xadc.xanalog.xcore.xringp.n0)={vdd} v(xadc.xanalog.xcore.xringp.n1)={0} v(xadc.xanalog.xcore.xringp.n2)={vdd} v(xadc.xanalog.xcore.xringp.n3)={0} v(xadc.xanalog.xcore.xringp.n4)={vdd} v(xadc.xanalog.xcore.xringp.n5)={0} v(xadc.xanalog.xcore.xringp.n6)={vdd} v(xadc.xanalog.xcore.xringp.n7)={0}
.ic v(xadc.xanalog.xcore.xringp.n8)={vdd} v(xadc.xanalog.xcore.xringp.n9)={0} v(xadc.xanalog.xcore.xringp.n10)={vdd} v(xadc.xanalog.xcore.xringp.n11)={0} v(xadc.xanalog.xcore.xringp.n12)={vdd} v(xadc.xanalog.xcore.xringp.n13)={0} v(xadc.xanalog.xcore.xringp.n14)={vdd}
.ic v(xadc.xanalog.xcore.xringn.n0)={vdd} v(xadc.xanalog.xcore.xringn.n1)={0} v(xadc.xanalog.xcore.xringn.n2)={vdd} v(xadc.xanalog.xcore.xringn.n3)={0} v(xadc.xanalog.xcore.xringn.n4)={vdd} v(xadc.xanalog.xcore.xringn.n5)={0} v(xadc.xanalog.xcore.xringn.n6)={vdd} v(xadc.xanalog.xcore.xringn.n7)={0}
.ic v(xadc.xanalog.xcore.xringn.n8)={vdd} v(xadc.xanalog.xcore.xringn.n9)={0} v(xadc.xanalog.xcore.xringn.n10)={vdd} v(xadc.xanalog.xcore.xringn.n11)={0} v(xadc.xanalog.xcore.xringn.n12)={vdd} v(xadc.xanalog.xcore.xringn.n13)={0} v(xadc.xanalog.xcore.xringn.n14)={vdd}
