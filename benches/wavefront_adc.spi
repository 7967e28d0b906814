* One wavefront in each ring, parked at node 0 as the start device leaves it. The bias is solved around it.
.ic v(xadc.xanalog.xcore.xringp_n0)={vdd} v(xadc.xanalog.xcore.xringp_n1)={0} v(xadc.xanalog.xcore.xringp_n2)={vdd} v(xadc.xanalog.xcore.xringp_n3)={0} v(xadc.xanalog.xcore.xringp_n4)={vdd} v(xadc.xanalog.xcore.xringp_n5)={0} v(xadc.xanalog.xcore.xringp_n6)={vdd} v(xadc.xanalog.xcore.xringp_n7)={0}
.ic v(xadc.xanalog.xcore.xringp_n8)={vdd} v(xadc.xanalog.xcore.xringp_n9)={0} v(xadc.xanalog.xcore.xringp_n10)={vdd} v(xadc.xanalog.xcore.xringp_n11)={0} v(xadc.xanalog.xcore.xringp_n12)={vdd} v(xadc.xanalog.xcore.xringp_n13)={0} v(xadc.xanalog.xcore.xringp_n14)={vdd}
.ic v(xadc.xanalog.xcore.xringn_n0)={vdd} v(xadc.xanalog.xcore.xringn_n1)={0} v(xadc.xanalog.xcore.xringn_n2)={vdd} v(xadc.xanalog.xcore.xringn_n3)={0} v(xadc.xanalog.xcore.xringn_n4)={vdd} v(xadc.xanalog.xcore.xringn_n5)={0} v(xadc.xanalog.xcore.xringn_n6)={vdd} v(xadc.xanalog.xcore.xringn_n7)={0}
.ic v(xadc.xanalog.xcore.xringn_n8)={vdd} v(xadc.xanalog.xcore.xringn_n9)={0} v(xadc.xanalog.xcore.xringn_n10)={vdd} v(xadc.xanalog.xcore.xringn_n11)={0} v(xadc.xanalog.xcore.xringn_n12)={vdd} v(xadc.xanalog.xcore.xringn_n13)={0} v(xadc.xanalog.xcore.xringn_n14)={vdd}
