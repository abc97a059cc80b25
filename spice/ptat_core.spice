* Betrim PTAT core

.subckt ptat_core VREG VSS C0 C0B C1 C1B S1 S1B VBPO VBP VBPC VBNC IOUT IBL

* 1X ARRAY
* Units are separate instances because the PDK draws the area of every instance on its own.
* An m= or Nx above 1 would share one draw and hide the array mismatch.
XQA1 x x VSS VSS npn13G2 Nx=1 selft=0
XQA2 x x VSS VSS npn13G2 Nx=1 selft=0
XQA3 x x VSS VSS npn13G2 Nx=1 selft=0
XQA4 x x VSS VSS npn13G2 Nx=1 selft=0
XQA5 x x VSS VSS npn13G2 Nx=1 selft=0
XQA6 x x VSS VSS npn13G2 Nx=1 selft=0
XQA7 x x VSS VSS npn13G2 Nx=1 selft=0
XQA8 x x VSS VSS npn13G2 Nx=1 selft=0
XQA9 x x VSS VSS npn13G2 Nx=1 selft=0
XQA10 x x VSS VSS npn13G2 Nx=1 selft=0
XQA11 x x VSS VSS npn13G2 Nx=1 selft=0
XQA12 x x VSS VSS npn13G2 Nx=1 selft=0
XQA13 x x VSS VSS npn13G2 Nx=1 selft=0
XQA14 x x VSS VSS npn13G2 Nx=1 selft=0
XQA15 x x VSS VSS npn13G2 Nx=1 selft=0
XQA16 x x VSS VSS npn13G2 Nx=1 selft=0
XQA17 x x VSS VSS npn13G2 Nx=1 selft=0
XQA18 x x VSS VSS npn13G2 Nx=1 selft=0
XQA19 x x VSS VSS npn13G2 Nx=1 selft=0
XQA20 x x VSS VSS npn13G2 Nx=1 selft=0
XQA21 x x VSS VSS npn13G2 Nx=1 selft=0
XQA22 x x VSS VSS npn13G2 Nx=1 selft=0
XQA23 x x VSS VSS npn13G2 Nx=1 selft=0
XQA24 x x VSS VSS npn13G2 Nx=1 selft=0
XQA25 x x VSS VSS npn13G2 Nx=1 selft=0
XQA26 x x VSS VSS npn13G2 Nx=1 selft=0
XQA27 x x VSS VSS npn13G2 Nx=1 selft=0
XQA28 x x VSS VSS npn13G2 Nx=1 selft=0
XQA29 x x VSS VSS npn13G2 Nx=1 selft=0
XQA30 x x VSS VSS npn13G2 Nx=1 selft=0
XQA31 x x VSS VSS npn13G2 Nx=1 selft=0
XQA32 x x VSS VSS npn13G2 Nx=1 selft=0
XQA33 x x VSS VSS npn13G2 Nx=1 selft=0
XQA34 x x VSS VSS npn13G2 Nx=1 selft=0
XQA35 x x VSS VSS npn13G2 Nx=1 selft=0
XQA36 x x VSS VSS npn13G2 Nx=1 selft=0
XQA37 x x VSS VSS npn13G2 Nx=1 selft=0
XQA38 x x VSS VSS npn13G2 Nx=1 selft=0
XQA39 x x VSS VSS npn13G2 Nx=1 selft=0
XQA40 x x VSS VSS npn13G2 Nx=1 selft=0
XQA41 x x VSS VSS npn13G2 Nx=1 selft=0
XQA42 x x VSS VSS npn13G2 Nx=1 selft=0
XQA43 x x VSS VSS npn13G2 Nx=1 selft=0
XQA44 x x VSS VSS npn13G2 Nx=1 selft=0
XQA45 x x VSS VSS npn13G2 Nx=1 selft=0
XQA46 x x VSS VSS npn13G2 Nx=1 selft=0
XQA47 x x VSS VSS npn13G2 Nx=1 selft=0
XQA48 x x VSS VSS npn13G2 Nx=1 selft=0
XQA49 x x VSS VSS npn13G2 Nx=1 selft=0
XQA50 x x VSS VSS npn13G2 Nx=1 selft=0
XQA51 x x VSS VSS npn13G2 Nx=1 selft=0
XQA52 x x VSS VSS npn13G2 Nx=1 selft=0
XQA53 x x VSS VSS npn13G2 Nx=1 selft=0
XQA54 x x VSS VSS npn13G2 Nx=1 selft=0
XQA55 x x VSS VSS npn13G2 Nx=1 selft=0
XQA56 x x VSS VSS npn13G2 Nx=1 selft=0
XQA57 x x VSS VSS npn13G2 Nx=1 selft=0
XQA58 x x VSS VSS npn13G2 Nx=1 selft=0
XQA59 x x VSS VSS npn13G2 Nx=1 selft=0
XQA60 x x VSS VSS npn13G2 Nx=1 selft=0
XQA61 x x VSS VSS npn13G2 Nx=1 selft=0
XQA62 x x VSS VSS npn13G2 Nx=1 selft=0
XQA63 x x VSS VSS npn13G2 Nx=1 selft=0
XQA64 x x VSS VSS npn13G2 Nx=1 selft=0

* 8X ARRAY
XQB1 z z VSS VSS npn13G2 Nx=1 selft=0
XQB2 z z VSS VSS npn13G2 Nx=1 selft=0
XQB3 z z VSS VSS npn13G2 Nx=1 selft=0
XQB4 z z VSS VSS npn13G2 Nx=1 selft=0
XQB5 z z VSS VSS npn13G2 Nx=1 selft=0
XQB6 z z VSS VSS npn13G2 Nx=1 selft=0
XQB7 z z VSS VSS npn13G2 Nx=1 selft=0
XQB8 z z VSS VSS npn13G2 Nx=1 selft=0
XQB9 z z VSS VSS npn13G2 Nx=1 selft=0
XQB10 z z VSS VSS npn13G2 Nx=1 selft=0
XQB11 z z VSS VSS npn13G2 Nx=1 selft=0
XQB12 z z VSS VSS npn13G2 Nx=1 selft=0
XQB13 z z VSS VSS npn13G2 Nx=1 selft=0
XQB14 z z VSS VSS npn13G2 Nx=1 selft=0
XQB15 z z VSS VSS npn13G2 Nx=1 selft=0
XQB16 z z VSS VSS npn13G2 Nx=1 selft=0
XQB17 z z VSS VSS npn13G2 Nx=1 selft=0
XQB18 z z VSS VSS npn13G2 Nx=1 selft=0
XQB19 z z VSS VSS npn13G2 Nx=1 selft=0
XQB20 z z VSS VSS npn13G2 Nx=1 selft=0
XQB21 z z VSS VSS npn13G2 Nx=1 selft=0
XQB22 z z VSS VSS npn13G2 Nx=1 selft=0
XQB23 z z VSS VSS npn13G2 Nx=1 selft=0
XQB24 z z VSS VSS npn13G2 Nx=1 selft=0
XQB25 z z VSS VSS npn13G2 Nx=1 selft=0
XQB26 z z VSS VSS npn13G2 Nx=1 selft=0
XQB27 z z VSS VSS npn13G2 Nx=1 selft=0
XQB28 z z VSS VSS npn13G2 Nx=1 selft=0
XQB29 z z VSS VSS npn13G2 Nx=1 selft=0
XQB30 z z VSS VSS npn13G2 Nx=1 selft=0
XQB31 z z VSS VSS npn13G2 Nx=1 selft=0
XQB32 z z VSS VSS npn13G2 Nx=1 selft=0
XQB33 z z VSS VSS npn13G2 Nx=1 selft=0
XQB34 z z VSS VSS npn13G2 Nx=1 selft=0
XQB35 z z VSS VSS npn13G2 Nx=1 selft=0
XQB36 z z VSS VSS npn13G2 Nx=1 selft=0
XQB37 z z VSS VSS npn13G2 Nx=1 selft=0
XQB38 z z VSS VSS npn13G2 Nx=1 selft=0
XQB39 z z VSS VSS npn13G2 Nx=1 selft=0
XQB40 z z VSS VSS npn13G2 Nx=1 selft=0
XQB41 z z VSS VSS npn13G2 Nx=1 selft=0
XQB42 z z VSS VSS npn13G2 Nx=1 selft=0
XQB43 z z VSS VSS npn13G2 Nx=1 selft=0
XQB44 z z VSS VSS npn13G2 Nx=1 selft=0
XQB45 z z VSS VSS npn13G2 Nx=1 selft=0
XQB46 z z VSS VSS npn13G2 Nx=1 selft=0
XQB47 z z VSS VSS npn13G2 Nx=1 selft=0
XQB48 z z VSS VSS npn13G2 Nx=1 selft=0
XQB49 z z VSS VSS npn13G2 Nx=1 selft=0
XQB50 z z VSS VSS npn13G2 Nx=1 selft=0
XQB51 z z VSS VSS npn13G2 Nx=1 selft=0
XQB52 z z VSS VSS npn13G2 Nx=1 selft=0
XQB53 z z VSS VSS npn13G2 Nx=1 selft=0
XQB54 z z VSS VSS npn13G2 Nx=1 selft=0
XQB55 z z VSS VSS npn13G2 Nx=1 selft=0
XQB56 z z VSS VSS npn13G2 Nx=1 selft=0
XQB57 z z VSS VSS npn13G2 Nx=1 selft=0
XQB58 z z VSS VSS npn13G2 Nx=1 selft=0
XQB59 z z VSS VSS npn13G2 Nx=1 selft=0
XQB60 z z VSS VSS npn13G2 Nx=1 selft=0
XQB61 z z VSS VSS npn13G2 Nx=1 selft=0
XQB62 z z VSS VSS npn13G2 Nx=1 selft=0
XQB63 z z VSS VSS npn13G2 Nx=1 selft=0
XQB64 z z VSS VSS npn13G2 Nx=1 selft=0
XQB65 z z VSS VSS npn13G2 Nx=1 selft=0
XQB66 z z VSS VSS npn13G2 Nx=1 selft=0
XQB67 z z VSS VSS npn13G2 Nx=1 selft=0
XQB68 z z VSS VSS npn13G2 Nx=1 selft=0
XQB69 z z VSS VSS npn13G2 Nx=1 selft=0
XQB70 z z VSS VSS npn13G2 Nx=1 selft=0
XQB71 z z VSS VSS npn13G2 Nx=1 selft=0
XQB72 z z VSS VSS npn13G2 Nx=1 selft=0
XQB73 z z VSS VSS npn13G2 Nx=1 selft=0
XQB74 z z VSS VSS npn13G2 Nx=1 selft=0
XQB75 z z VSS VSS npn13G2 Nx=1 selft=0
XQB76 z z VSS VSS npn13G2 Nx=1 selft=0
XQB77 z z VSS VSS npn13G2 Nx=1 selft=0
XQB78 z z VSS VSS npn13G2 Nx=1 selft=0
XQB79 z z VSS VSS npn13G2 Nx=1 selft=0
XQB80 z z VSS VSS npn13G2 Nx=1 selft=0
XQB81 z z VSS VSS npn13G2 Nx=1 selft=0
XQB82 z z VSS VSS npn13G2 Nx=1 selft=0
XQB83 z z VSS VSS npn13G2 Nx=1 selft=0
XQB84 z z VSS VSS npn13G2 Nx=1 selft=0
XQB85 z z VSS VSS npn13G2 Nx=1 selft=0
XQB86 z z VSS VSS npn13G2 Nx=1 selft=0
XQB87 z z VSS VSS npn13G2 Nx=1 selft=0
XQB88 z z VSS VSS npn13G2 Nx=1 selft=0
XQB89 z z VSS VSS npn13G2 Nx=1 selft=0
XQB90 z z VSS VSS npn13G2 Nx=1 selft=0
XQB91 z z VSS VSS npn13G2 Nx=1 selft=0
XQB92 z z VSS VSS npn13G2 Nx=1 selft=0
XQB93 z z VSS VSS npn13G2 Nx=1 selft=0
XQB94 z z VSS VSS npn13G2 Nx=1 selft=0
XQB95 z z VSS VSS npn13G2 Nx=1 selft=0
XQB96 z z VSS VSS npn13G2 Nx=1 selft=0
XQB97 z z VSS VSS npn13G2 Nx=1 selft=0
XQB98 z z VSS VSS npn13G2 Nx=1 selft=0
XQB99 z z VSS VSS npn13G2 Nx=1 selft=0
XQB100 z z VSS VSS npn13G2 Nx=1 selft=0
XQB101 z z VSS VSS npn13G2 Nx=1 selft=0
XQB102 z z VSS VSS npn13G2 Nx=1 selft=0
XQB103 z z VSS VSS npn13G2 Nx=1 selft=0
XQB104 z z VSS VSS npn13G2 Nx=1 selft=0
XQB105 z z VSS VSS npn13G2 Nx=1 selft=0
XQB106 z z VSS VSS npn13G2 Nx=1 selft=0
XQB107 z z VSS VSS npn13G2 Nx=1 selft=0
XQB108 z z VSS VSS npn13G2 Nx=1 selft=0
XQB109 z z VSS VSS npn13G2 Nx=1 selft=0
XQB110 z z VSS VSS npn13G2 Nx=1 selft=0
XQB111 z z VSS VSS npn13G2 Nx=1 selft=0
XQB112 z z VSS VSS npn13G2 Nx=1 selft=0
XQB113 z z VSS VSS npn13G2 Nx=1 selft=0
XQB114 z z VSS VSS npn13G2 Nx=1 selft=0
XQB115 z z VSS VSS npn13G2 Nx=1 selft=0
XQB116 z z VSS VSS npn13G2 Nx=1 selft=0
XQB117 z z VSS VSS npn13G2 Nx=1 selft=0
XQB118 z z VSS VSS npn13G2 Nx=1 selft=0
XQB119 z z VSS VSS npn13G2 Nx=1 selft=0
XQB120 z z VSS VSS npn13G2 Nx=1 selft=0
XQB121 z z VSS VSS npn13G2 Nx=1 selft=0
XQB122 z z VSS VSS npn13G2 Nx=1 selft=0
XQB123 z z VSS VSS npn13G2 Nx=1 selft=0
XQB124 z z VSS VSS npn13G2 Nx=1 selft=0
XQB125 z z VSS VSS npn13G2 Nx=1 selft=0
XQB126 z z VSS VSS npn13G2 Nx=1 selft=0
XQB127 z z VSS VSS npn13G2 Nx=1 selft=0
XQB128 z z VSS VSS npn13G2 Nx=1 selft=0
XQB129 z z VSS VSS npn13G2 Nx=1 selft=0
XQB130 z z VSS VSS npn13G2 Nx=1 selft=0
XQB131 z z VSS VSS npn13G2 Nx=1 selft=0
XQB132 z z VSS VSS npn13G2 Nx=1 selft=0
XQB133 z z VSS VSS npn13G2 Nx=1 selft=0
XQB134 z z VSS VSS npn13G2 Nx=1 selft=0
XQB135 z z VSS VSS npn13G2 Nx=1 selft=0
XQB136 z z VSS VSS npn13G2 Nx=1 selft=0
XQB137 z z VSS VSS npn13G2 Nx=1 selft=0
XQB138 z z VSS VSS npn13G2 Nx=1 selft=0
XQB139 z z VSS VSS npn13G2 Nx=1 selft=0
XQB140 z z VSS VSS npn13G2 Nx=1 selft=0
XQB141 z z VSS VSS npn13G2 Nx=1 selft=0
XQB142 z z VSS VSS npn13G2 Nx=1 selft=0
XQB143 z z VSS VSS npn13G2 Nx=1 selft=0
XQB144 z z VSS VSS npn13G2 Nx=1 selft=0
XQB145 z z VSS VSS npn13G2 Nx=1 selft=0
XQB146 z z VSS VSS npn13G2 Nx=1 selft=0
XQB147 z z VSS VSS npn13G2 Nx=1 selft=0
XQB148 z z VSS VSS npn13G2 Nx=1 selft=0
XQB149 z z VSS VSS npn13G2 Nx=1 selft=0
XQB150 z z VSS VSS npn13G2 Nx=1 selft=0
XQB151 z z VSS VSS npn13G2 Nx=1 selft=0
XQB152 z z VSS VSS npn13G2 Nx=1 selft=0
XQB153 z z VSS VSS npn13G2 Nx=1 selft=0
XQB154 z z VSS VSS npn13G2 Nx=1 selft=0
XQB155 z z VSS VSS npn13G2 Nx=1 selft=0
XQB156 z z VSS VSS npn13G2 Nx=1 selft=0
XQB157 z z VSS VSS npn13G2 Nx=1 selft=0
XQB158 z z VSS VSS npn13G2 Nx=1 selft=0
XQB159 z z VSS VSS npn13G2 Nx=1 selft=0
XQB160 z z VSS VSS npn13G2 Nx=1 selft=0
XQB161 z z VSS VSS npn13G2 Nx=1 selft=0
XQB162 z z VSS VSS npn13G2 Nx=1 selft=0
XQB163 z z VSS VSS npn13G2 Nx=1 selft=0
XQB164 z z VSS VSS npn13G2 Nx=1 selft=0
XQB165 z z VSS VSS npn13G2 Nx=1 selft=0
XQB166 z z VSS VSS npn13G2 Nx=1 selft=0
XQB167 z z VSS VSS npn13G2 Nx=1 selft=0
XQB168 z z VSS VSS npn13G2 Nx=1 selft=0
XQB169 z z VSS VSS npn13G2 Nx=1 selft=0
XQB170 z z VSS VSS npn13G2 Nx=1 selft=0
XQB171 z z VSS VSS npn13G2 Nx=1 selft=0
XQB172 z z VSS VSS npn13G2 Nx=1 selft=0
XQB173 z z VSS VSS npn13G2 Nx=1 selft=0
XQB174 z z VSS VSS npn13G2 Nx=1 selft=0
XQB175 z z VSS VSS npn13G2 Nx=1 selft=0
XQB176 z z VSS VSS npn13G2 Nx=1 selft=0
XQB177 z z VSS VSS npn13G2 Nx=1 selft=0
XQB178 z z VSS VSS npn13G2 Nx=1 selft=0
XQB179 z z VSS VSS npn13G2 Nx=1 selft=0
XQB180 z z VSS VSS npn13G2 Nx=1 selft=0
XQB181 z z VSS VSS npn13G2 Nx=1 selft=0
XQB182 z z VSS VSS npn13G2 Nx=1 selft=0
XQB183 z z VSS VSS npn13G2 Nx=1 selft=0
XQB184 z z VSS VSS npn13G2 Nx=1 selft=0
XQB185 z z VSS VSS npn13G2 Nx=1 selft=0
XQB186 z z VSS VSS npn13G2 Nx=1 selft=0
XQB187 z z VSS VSS npn13G2 Nx=1 selft=0
XQB188 z z VSS VSS npn13G2 Nx=1 selft=0
XQB189 z z VSS VSS npn13G2 Nx=1 selft=0
XQB190 z z VSS VSS npn13G2 Nx=1 selft=0
XQB191 z z VSS VSS npn13G2 Nx=1 selft=0
XQB192 z z VSS VSS npn13G2 Nx=1 selft=0
XQB193 z z VSS VSS npn13G2 Nx=1 selft=0
XQB194 z z VSS VSS npn13G2 Nx=1 selft=0
XQB195 z z VSS VSS npn13G2 Nx=1 selft=0
XQB196 z z VSS VSS npn13G2 Nx=1 selft=0
XQB197 z z VSS VSS npn13G2 Nx=1 selft=0
XQB198 z z VSS VSS npn13G2 Nx=1 selft=0
XQB199 z z VSS VSS npn13G2 Nx=1 selft=0
XQB200 z z VSS VSS npn13G2 Nx=1 selft=0
XQB201 z z VSS VSS npn13G2 Nx=1 selft=0
XQB202 z z VSS VSS npn13G2 Nx=1 selft=0
XQB203 z z VSS VSS npn13G2 Nx=1 selft=0
XQB204 z z VSS VSS npn13G2 Nx=1 selft=0
XQB205 z z VSS VSS npn13G2 Nx=1 selft=0
XQB206 z z VSS VSS npn13G2 Nx=1 selft=0
XQB207 z z VSS VSS npn13G2 Nx=1 selft=0
XQB208 z z VSS VSS npn13G2 Nx=1 selft=0
XQB209 z z VSS VSS npn13G2 Nx=1 selft=0
XQB210 z z VSS VSS npn13G2 Nx=1 selft=0
XQB211 z z VSS VSS npn13G2 Nx=1 selft=0
XQB212 z z VSS VSS npn13G2 Nx=1 selft=0
XQB213 z z VSS VSS npn13G2 Nx=1 selft=0
XQB214 z z VSS VSS npn13G2 Nx=1 selft=0
XQB215 z z VSS VSS npn13G2 Nx=1 selft=0
XQB216 z z VSS VSS npn13G2 Nx=1 selft=0
XQB217 z z VSS VSS npn13G2 Nx=1 selft=0
XQB218 z z VSS VSS npn13G2 Nx=1 selft=0
XQB219 z z VSS VSS npn13G2 Nx=1 selft=0
XQB220 z z VSS VSS npn13G2 Nx=1 selft=0
XQB221 z z VSS VSS npn13G2 Nx=1 selft=0
XQB222 z z VSS VSS npn13G2 Nx=1 selft=0
XQB223 z z VSS VSS npn13G2 Nx=1 selft=0
XQB224 z z VSS VSS npn13G2 Nx=1 selft=0
XQB225 z z VSS VSS npn13G2 Nx=1 selft=0
XQB226 z z VSS VSS npn13G2 Nx=1 selft=0
XQB227 z z VSS VSS npn13G2 Nx=1 selft=0
XQB228 z z VSS VSS npn13G2 Nx=1 selft=0
XQB229 z z VSS VSS npn13G2 Nx=1 selft=0
XQB230 z z VSS VSS npn13G2 Nx=1 selft=0
XQB231 z z VSS VSS npn13G2 Nx=1 selft=0
XQB232 z z VSS VSS npn13G2 Nx=1 selft=0
XQB233 z z VSS VSS npn13G2 Nx=1 selft=0
XQB234 z z VSS VSS npn13G2 Nx=1 selft=0
XQB235 z z VSS VSS npn13G2 Nx=1 selft=0
XQB236 z z VSS VSS npn13G2 Nx=1 selft=0
XQB237 z z VSS VSS npn13G2 Nx=1 selft=0
XQB238 z z VSS VSS npn13G2 Nx=1 selft=0
XQB239 z z VSS VSS npn13G2 Nx=1 selft=0
XQB240 z z VSS VSS npn13G2 Nx=1 selft=0
XQB241 z z VSS VSS npn13G2 Nx=1 selft=0
XQB242 z z VSS VSS npn13G2 Nx=1 selft=0
XQB243 z z VSS VSS npn13G2 Nx=1 selft=0
XQB244 z z VSS VSS npn13G2 Nx=1 selft=0
XQB245 z z VSS VSS npn13G2 Nx=1 selft=0
XQB246 z z VSS VSS npn13G2 Nx=1 selft=0
XQB247 z z VSS VSS npn13G2 Nx=1 selft=0
XQB248 z z VSS VSS npn13G2 Nx=1 selft=0
XQB249 z z VSS VSS npn13G2 Nx=1 selft=0
XQB250 z z VSS VSS npn13G2 Nx=1 selft=0
XQB251 z z VSS VSS npn13G2 Nx=1 selft=0
XQB252 z z VSS VSS npn13G2 Nx=1 selft=0
XQB253 z z VSS VSS npn13G2 Nx=1 selft=0
XQB254 z z VSS VSS npn13G2 Nx=1 selft=0
XQB255 z z VSS VSS npn13G2 Nx=1 selft=0
XQB256 z z VSS VSS npn13G2 Nx=1 selft=0
XQB257 z z VSS VSS npn13G2 Nx=1 selft=0
XQB258 z z VSS VSS npn13G2 Nx=1 selft=0
XQB259 z z VSS VSS npn13G2 Nx=1 selft=0
XQB260 z z VSS VSS npn13G2 Nx=1 selft=0
XQB261 z z VSS VSS npn13G2 Nx=1 selft=0
XQB262 z z VSS VSS npn13G2 Nx=1 selft=0
XQB263 z z VSS VSS npn13G2 Nx=1 selft=0
XQB264 z z VSS VSS npn13G2 Nx=1 selft=0
XQB265 z z VSS VSS npn13G2 Nx=1 selft=0
XQB266 z z VSS VSS npn13G2 Nx=1 selft=0
XQB267 z z VSS VSS npn13G2 Nx=1 selft=0
XQB268 z z VSS VSS npn13G2 Nx=1 selft=0
XQB269 z z VSS VSS npn13G2 Nx=1 selft=0
XQB270 z z VSS VSS npn13G2 Nx=1 selft=0
XQB271 z z VSS VSS npn13G2 Nx=1 selft=0
XQB272 z z VSS VSS npn13G2 Nx=1 selft=0
XQB273 z z VSS VSS npn13G2 Nx=1 selft=0
XQB274 z z VSS VSS npn13G2 Nx=1 selft=0
XQB275 z z VSS VSS npn13G2 Nx=1 selft=0
XQB276 z z VSS VSS npn13G2 Nx=1 selft=0
XQB277 z z VSS VSS npn13G2 Nx=1 selft=0
XQB278 z z VSS VSS npn13G2 Nx=1 selft=0
XQB279 z z VSS VSS npn13G2 Nx=1 selft=0
XQB280 z z VSS VSS npn13G2 Nx=1 selft=0
XQB281 z z VSS VSS npn13G2 Nx=1 selft=0
XQB282 z z VSS VSS npn13G2 Nx=1 selft=0
XQB283 z z VSS VSS npn13G2 Nx=1 selft=0
XQB284 z z VSS VSS npn13G2 Nx=1 selft=0
XQB285 z z VSS VSS npn13G2 Nx=1 selft=0
XQB286 z z VSS VSS npn13G2 Nx=1 selft=0
XQB287 z z VSS VSS npn13G2 Nx=1 selft=0
XQB288 z z VSS VSS npn13G2 Nx=1 selft=0
XQB289 z z VSS VSS npn13G2 Nx=1 selft=0
XQB290 z z VSS VSS npn13G2 Nx=1 selft=0
XQB291 z z VSS VSS npn13G2 Nx=1 selft=0
XQB292 z z VSS VSS npn13G2 Nx=1 selft=0
XQB293 z z VSS VSS npn13G2 Nx=1 selft=0
XQB294 z z VSS VSS npn13G2 Nx=1 selft=0
XQB295 z z VSS VSS npn13G2 Nx=1 selft=0
XQB296 z z VSS VSS npn13G2 Nx=1 selft=0
XQB297 z z VSS VSS npn13G2 Nx=1 selft=0
XQB298 z z VSS VSS npn13G2 Nx=1 selft=0
XQB299 z z VSS VSS npn13G2 Nx=1 selft=0
XQB300 z z VSS VSS npn13G2 Nx=1 selft=0
XQB301 z z VSS VSS npn13G2 Nx=1 selft=0
XQB302 z z VSS VSS npn13G2 Nx=1 selft=0
XQB303 z z VSS VSS npn13G2 Nx=1 selft=0
XQB304 z z VSS VSS npn13G2 Nx=1 selft=0
XQB305 z z VSS VSS npn13G2 Nx=1 selft=0
XQB306 z z VSS VSS npn13G2 Nx=1 selft=0
XQB307 z z VSS VSS npn13G2 Nx=1 selft=0
XQB308 z z VSS VSS npn13G2 Nx=1 selft=0
XQB309 z z VSS VSS npn13G2 Nx=1 selft=0
XQB310 z z VSS VSS npn13G2 Nx=1 selft=0
XQB311 z z VSS VSS npn13G2 Nx=1 selft=0
XQB312 z z VSS VSS npn13G2 Nx=1 selft=0
XQB313 z z VSS VSS npn13G2 Nx=1 selft=0
XQB314 z z VSS VSS npn13G2 Nx=1 selft=0
XQB315 z z VSS VSS npn13G2 Nx=1 selft=0
XQB316 z z VSS VSS npn13G2 Nx=1 selft=0
XQB317 z z VSS VSS npn13G2 Nx=1 selft=0
XQB318 z z VSS VSS npn13G2 Nx=1 selft=0
XQB319 z z VSS VSS npn13G2 Nx=1 selft=0
XQB320 z z VSS VSS npn13G2 Nx=1 selft=0
XQB321 z z VSS VSS npn13G2 Nx=1 selft=0
XQB322 z z VSS VSS npn13G2 Nx=1 selft=0
XQB323 z z VSS VSS npn13G2 Nx=1 selft=0
XQB324 z z VSS VSS npn13G2 Nx=1 selft=0
XQB325 z z VSS VSS npn13G2 Nx=1 selft=0
XQB326 z z VSS VSS npn13G2 Nx=1 selft=0
XQB327 z z VSS VSS npn13G2 Nx=1 selft=0
XQB328 z z VSS VSS npn13G2 Nx=1 selft=0
XQB329 z z VSS VSS npn13G2 Nx=1 selft=0
XQB330 z z VSS VSS npn13G2 Nx=1 selft=0
XQB331 z z VSS VSS npn13G2 Nx=1 selft=0
XQB332 z z VSS VSS npn13G2 Nx=1 selft=0
XQB333 z z VSS VSS npn13G2 Nx=1 selft=0
XQB334 z z VSS VSS npn13G2 Nx=1 selft=0
XQB335 z z VSS VSS npn13G2 Nx=1 selft=0
XQB336 z z VSS VSS npn13G2 Nx=1 selft=0
XQB337 z z VSS VSS npn13G2 Nx=1 selft=0
XQB338 z z VSS VSS npn13G2 Nx=1 selft=0
XQB339 z z VSS VSS npn13G2 Nx=1 selft=0
XQB340 z z VSS VSS npn13G2 Nx=1 selft=0
XQB341 z z VSS VSS npn13G2 Nx=1 selft=0
XQB342 z z VSS VSS npn13G2 Nx=1 selft=0
XQB343 z z VSS VSS npn13G2 Nx=1 selft=0
XQB344 z z VSS VSS npn13G2 Nx=1 selft=0
XQB345 z z VSS VSS npn13G2 Nx=1 selft=0
XQB346 z z VSS VSS npn13G2 Nx=1 selft=0
XQB347 z z VSS VSS npn13G2 Nx=1 selft=0
XQB348 z z VSS VSS npn13G2 Nx=1 selft=0
XQB349 z z VSS VSS npn13G2 Nx=1 selft=0
XQB350 z z VSS VSS npn13G2 Nx=1 selft=0
XQB351 z z VSS VSS npn13G2 Nx=1 selft=0
XQB352 z z VSS VSS npn13G2 Nx=1 selft=0
XQB353 z z VSS VSS npn13G2 Nx=1 selft=0
XQB354 z z VSS VSS npn13G2 Nx=1 selft=0
XQB355 z z VSS VSS npn13G2 Nx=1 selft=0
XQB356 z z VSS VSS npn13G2 Nx=1 selft=0
XQB357 z z VSS VSS npn13G2 Nx=1 selft=0
XQB358 z z VSS VSS npn13G2 Nx=1 selft=0
XQB359 z z VSS VSS npn13G2 Nx=1 selft=0
XQB360 z z VSS VSS npn13G2 Nx=1 selft=0
XQB361 z z VSS VSS npn13G2 Nx=1 selft=0
XQB362 z z VSS VSS npn13G2 Nx=1 selft=0
XQB363 z z VSS VSS npn13G2 Nx=1 selft=0
XQB364 z z VSS VSS npn13G2 Nx=1 selft=0
XQB365 z z VSS VSS npn13G2 Nx=1 selft=0
XQB366 z z VSS VSS npn13G2 Nx=1 selft=0
XQB367 z z VSS VSS npn13G2 Nx=1 selft=0
XQB368 z z VSS VSS npn13G2 Nx=1 selft=0
XQB369 z z VSS VSS npn13G2 Nx=1 selft=0
XQB370 z z VSS VSS npn13G2 Nx=1 selft=0
XQB371 z z VSS VSS npn13G2 Nx=1 selft=0
XQB372 z z VSS VSS npn13G2 Nx=1 selft=0
XQB373 z z VSS VSS npn13G2 Nx=1 selft=0
XQB374 z z VSS VSS npn13G2 Nx=1 selft=0
XQB375 z z VSS VSS npn13G2 Nx=1 selft=0
XQB376 z z VSS VSS npn13G2 Nx=1 selft=0
XQB377 z z VSS VSS npn13G2 Nx=1 selft=0
XQB378 z z VSS VSS npn13G2 Nx=1 selft=0
XQB379 z z VSS VSS npn13G2 Nx=1 selft=0
XQB380 z z VSS VSS npn13G2 Nx=1 selft=0
XQB381 z z VSS VSS npn13G2 Nx=1 selft=0
XQB382 z z VSS VSS npn13G2 Nx=1 selft=0
XQB383 z z VSS VSS npn13G2 Nx=1 selft=0
XQB384 z z VSS VSS npn13G2 Nx=1 selft=0
XQB385 z z VSS VSS npn13G2 Nx=1 selft=0
XQB386 z z VSS VSS npn13G2 Nx=1 selft=0
XQB387 z z VSS VSS npn13G2 Nx=1 selft=0
XQB388 z z VSS VSS npn13G2 Nx=1 selft=0
XQB389 z z VSS VSS npn13G2 Nx=1 selft=0
XQB390 z z VSS VSS npn13G2 Nx=1 selft=0
XQB391 z z VSS VSS npn13G2 Nx=1 selft=0
XQB392 z z VSS VSS npn13G2 Nx=1 selft=0
XQB393 z z VSS VSS npn13G2 Nx=1 selft=0
XQB394 z z VSS VSS npn13G2 Nx=1 selft=0
XQB395 z z VSS VSS npn13G2 Nx=1 selft=0
XQB396 z z VSS VSS npn13G2 Nx=1 selft=0
XQB397 z z VSS VSS npn13G2 Nx=1 selft=0
XQB398 z z VSS VSS npn13G2 Nx=1 selft=0
XQB399 z z VSS VSS npn13G2 Nx=1 selft=0
XQB400 z z VSS VSS npn13G2 Nx=1 selft=0
XQB401 z z VSS VSS npn13G2 Nx=1 selft=0
XQB402 z z VSS VSS npn13G2 Nx=1 selft=0
XQB403 z z VSS VSS npn13G2 Nx=1 selft=0
XQB404 z z VSS VSS npn13G2 Nx=1 selft=0
XQB405 z z VSS VSS npn13G2 Nx=1 selft=0
XQB406 z z VSS VSS npn13G2 Nx=1 selft=0
XQB407 z z VSS VSS npn13G2 Nx=1 selft=0
XQB408 z z VSS VSS npn13G2 Nx=1 selft=0
XQB409 z z VSS VSS npn13G2 Nx=1 selft=0
XQB410 z z VSS VSS npn13G2 Nx=1 selft=0
XQB411 z z VSS VSS npn13G2 Nx=1 selft=0
XQB412 z z VSS VSS npn13G2 Nx=1 selft=0
XQB413 z z VSS VSS npn13G2 Nx=1 selft=0
XQB414 z z VSS VSS npn13G2 Nx=1 selft=0
XQB415 z z VSS VSS npn13G2 Nx=1 selft=0
XQB416 z z VSS VSS npn13G2 Nx=1 selft=0
XQB417 z z VSS VSS npn13G2 Nx=1 selft=0
XQB418 z z VSS VSS npn13G2 Nx=1 selft=0
XQB419 z z VSS VSS npn13G2 Nx=1 selft=0
XQB420 z z VSS VSS npn13G2 Nx=1 selft=0
XQB421 z z VSS VSS npn13G2 Nx=1 selft=0
XQB422 z z VSS VSS npn13G2 Nx=1 selft=0
XQB423 z z VSS VSS npn13G2 Nx=1 selft=0
XQB424 z z VSS VSS npn13G2 Nx=1 selft=0
XQB425 z z VSS VSS npn13G2 Nx=1 selft=0
XQB426 z z VSS VSS npn13G2 Nx=1 selft=0
XQB427 z z VSS VSS npn13G2 Nx=1 selft=0
XQB428 z z VSS VSS npn13G2 Nx=1 selft=0
XQB429 z z VSS VSS npn13G2 Nx=1 selft=0
XQB430 z z VSS VSS npn13G2 Nx=1 selft=0
XQB431 z z VSS VSS npn13G2 Nx=1 selft=0
XQB432 z z VSS VSS npn13G2 Nx=1 selft=0
XQB433 z z VSS VSS npn13G2 Nx=1 selft=0
XQB434 z z VSS VSS npn13G2 Nx=1 selft=0
XQB435 z z VSS VSS npn13G2 Nx=1 selft=0
XQB436 z z VSS VSS npn13G2 Nx=1 selft=0
XQB437 z z VSS VSS npn13G2 Nx=1 selft=0
XQB438 z z VSS VSS npn13G2 Nx=1 selft=0
XQB439 z z VSS VSS npn13G2 Nx=1 selft=0
XQB440 z z VSS VSS npn13G2 Nx=1 selft=0
XQB441 z z VSS VSS npn13G2 Nx=1 selft=0
XQB442 z z VSS VSS npn13G2 Nx=1 selft=0
XQB443 z z VSS VSS npn13G2 Nx=1 selft=0
XQB444 z z VSS VSS npn13G2 Nx=1 selft=0
XQB445 z z VSS VSS npn13G2 Nx=1 selft=0
XQB446 z z VSS VSS npn13G2 Nx=1 selft=0
XQB447 z z VSS VSS npn13G2 Nx=1 selft=0
XQB448 z z VSS VSS npn13G2 Nx=1 selft=0
XQB449 z z VSS VSS npn13G2 Nx=1 selft=0
XQB450 z z VSS VSS npn13G2 Nx=1 selft=0
XQB451 z z VSS VSS npn13G2 Nx=1 selft=0
XQB452 z z VSS VSS npn13G2 Nx=1 selft=0
XQB453 z z VSS VSS npn13G2 Nx=1 selft=0
XQB454 z z VSS VSS npn13G2 Nx=1 selft=0
XQB455 z z VSS VSS npn13G2 Nx=1 selft=0
XQB456 z z VSS VSS npn13G2 Nx=1 selft=0
XQB457 z z VSS VSS npn13G2 Nx=1 selft=0
XQB458 z z VSS VSS npn13G2 Nx=1 selft=0
XQB459 z z VSS VSS npn13G2 Nx=1 selft=0
XQB460 z z VSS VSS npn13G2 Nx=1 selft=0
XQB461 z z VSS VSS npn13G2 Nx=1 selft=0
XQB462 z z VSS VSS npn13G2 Nx=1 selft=0
XQB463 z z VSS VSS npn13G2 Nx=1 selft=0
XQB464 z z VSS VSS npn13G2 Nx=1 selft=0
XQB465 z z VSS VSS npn13G2 Nx=1 selft=0
XQB466 z z VSS VSS npn13G2 Nx=1 selft=0
XQB467 z z VSS VSS npn13G2 Nx=1 selft=0
XQB468 z z VSS VSS npn13G2 Nx=1 selft=0
XQB469 z z VSS VSS npn13G2 Nx=1 selft=0
XQB470 z z VSS VSS npn13G2 Nx=1 selft=0
XQB471 z z VSS VSS npn13G2 Nx=1 selft=0
XQB472 z z VSS VSS npn13G2 Nx=1 selft=0
XQB473 z z VSS VSS npn13G2 Nx=1 selft=0
XQB474 z z VSS VSS npn13G2 Nx=1 selft=0
XQB475 z z VSS VSS npn13G2 Nx=1 selft=0
XQB476 z z VSS VSS npn13G2 Nx=1 selft=0
XQB477 z z VSS VSS npn13G2 Nx=1 selft=0
XQB478 z z VSS VSS npn13G2 Nx=1 selft=0
XQB479 z z VSS VSS npn13G2 Nx=1 selft=0
XQB480 z z VSS VSS npn13G2 Nx=1 selft=0
XQB481 z z VSS VSS npn13G2 Nx=1 selft=0
XQB482 z z VSS VSS npn13G2 Nx=1 selft=0
XQB483 z z VSS VSS npn13G2 Nx=1 selft=0
XQB484 z z VSS VSS npn13G2 Nx=1 selft=0
XQB485 z z VSS VSS npn13G2 Nx=1 selft=0
XQB486 z z VSS VSS npn13G2 Nx=1 selft=0
XQB487 z z VSS VSS npn13G2 Nx=1 selft=0
XQB488 z z VSS VSS npn13G2 Nx=1 selft=0
XQB489 z z VSS VSS npn13G2 Nx=1 selft=0
XQB490 z z VSS VSS npn13G2 Nx=1 selft=0
XQB491 z z VSS VSS npn13G2 Nx=1 selft=0
XQB492 z z VSS VSS npn13G2 Nx=1 selft=0
XQB493 z z VSS VSS npn13G2 Nx=1 selft=0
XQB494 z z VSS VSS npn13G2 Nx=1 selft=0
XQB495 z z VSS VSS npn13G2 Nx=1 selft=0
XQB496 z z VSS VSS npn13G2 Nx=1 selft=0
XQB497 z z VSS VSS npn13G2 Nx=1 selft=0
XQB498 z z VSS VSS npn13G2 Nx=1 selft=0
XQB499 z z VSS VSS npn13G2 Nx=1 selft=0
XQB500 z z VSS VSS npn13G2 Nx=1 selft=0
XQB501 z z VSS VSS npn13G2 Nx=1 selft=0
XQB502 z z VSS VSS npn13G2 Nx=1 selft=0
XQB503 z z VSS VSS npn13G2 Nx=1 selft=0
XQB504 z z VSS VSS npn13G2 Nx=1 selft=0
XQB505 z z VSS VSS npn13G2 Nx=1 selft=0
XQB506 z z VSS VSS npn13G2 Nx=1 selft=0
XQB507 z z VSS VSS npn13G2 Nx=1 selft=0
XQB508 z z VSS VSS npn13G2 Nx=1 selft=0
XQB509 z z VSS VSS npn13G2 Nx=1 selft=0
XQB510 z z VSS VSS npn13G2 Nx=1 selft=0
XQB511 z z VSS VSS npn13G2 Nx=1 selft=0
XQB512 z z VSS VSS npn13G2 Nx=1 selft=0

* RPTAT
* Eight strings of eight RU in parallel make one RU with 64 units of area, because rhigh
* mismatch in Rptat is not chopped and moves the reading directly.
XRP1 y rptat1_1 VSS rhigh w=2u l=16u
XRP2 rptat1_1 rptat1_2 VSS rhigh w=2u l=16u
XRP3 rptat1_2 rptat1_3 VSS rhigh w=2u l=16u
XRP4 rptat1_3 rptat1_4 VSS rhigh w=2u l=16u
XRP5 rptat1_4 rptat1_5 VSS rhigh w=2u l=16u
XRP6 rptat1_5 rptat1_6 VSS rhigh w=2u l=16u
XRP7 rptat1_6 rptat1_7 VSS rhigh w=2u l=16u
XRP8 rptat1_7 z VSS rhigh w=2u l=16u
XRP9 y rptat2_1 VSS rhigh w=2u l=16u
XRP10 rptat2_1 rptat2_2 VSS rhigh w=2u l=16u
XRP11 rptat2_2 rptat2_3 VSS rhigh w=2u l=16u
XRP12 rptat2_3 rptat2_4 VSS rhigh w=2u l=16u
XRP13 rptat2_4 rptat2_5 VSS rhigh w=2u l=16u
XRP14 rptat2_5 rptat2_6 VSS rhigh w=2u l=16u
XRP15 rptat2_6 rptat2_7 VSS rhigh w=2u l=16u
XRP16 rptat2_7 z VSS rhigh w=2u l=16u
XRP17 y rptat3_1 VSS rhigh w=2u l=16u
XRP18 rptat3_1 rptat3_2 VSS rhigh w=2u l=16u
XRP19 rptat3_2 rptat3_3 VSS rhigh w=2u l=16u
XRP20 rptat3_3 rptat3_4 VSS rhigh w=2u l=16u
XRP21 rptat3_4 rptat3_5 VSS rhigh w=2u l=16u
XRP22 rptat3_5 rptat3_6 VSS rhigh w=2u l=16u
XRP23 rptat3_6 rptat3_7 VSS rhigh w=2u l=16u
XRP24 rptat3_7 z VSS rhigh w=2u l=16u
XRP25 y rptat4_1 VSS rhigh w=2u l=16u
XRP26 rptat4_1 rptat4_2 VSS rhigh w=2u l=16u
XRP27 rptat4_2 rptat4_3 VSS rhigh w=2u l=16u
XRP28 rptat4_3 rptat4_4 VSS rhigh w=2u l=16u
XRP29 rptat4_4 rptat4_5 VSS rhigh w=2u l=16u
XRP30 rptat4_5 rptat4_6 VSS rhigh w=2u l=16u
XRP31 rptat4_6 rptat4_7 VSS rhigh w=2u l=16u
XRP32 rptat4_7 z VSS rhigh w=2u l=16u
XRP33 y rptat5_1 VSS rhigh w=2u l=16u
XRP34 rptat5_1 rptat5_2 VSS rhigh w=2u l=16u
XRP35 rptat5_2 rptat5_3 VSS rhigh w=2u l=16u
XRP36 rptat5_3 rptat5_4 VSS rhigh w=2u l=16u
XRP37 rptat5_4 rptat5_5 VSS rhigh w=2u l=16u
XRP38 rptat5_5 rptat5_6 VSS rhigh w=2u l=16u
XRP39 rptat5_6 rptat5_7 VSS rhigh w=2u l=16u
XRP40 rptat5_7 z VSS rhigh w=2u l=16u
XRP41 y rptat6_1 VSS rhigh w=2u l=16u
XRP42 rptat6_1 rptat6_2 VSS rhigh w=2u l=16u
XRP43 rptat6_2 rptat6_3 VSS rhigh w=2u l=16u
XRP44 rptat6_3 rptat6_4 VSS rhigh w=2u l=16u
XRP45 rptat6_4 rptat6_5 VSS rhigh w=2u l=16u
XRP46 rptat6_5 rptat6_6 VSS rhigh w=2u l=16u
XRP47 rptat6_6 rptat6_7 VSS rhigh w=2u l=16u
XRP48 rptat6_7 z VSS rhigh w=2u l=16u
XRP49 y rptat7_1 VSS rhigh w=2u l=16u
XRP50 rptat7_1 rptat7_2 VSS rhigh w=2u l=16u
XRP51 rptat7_2 rptat7_3 VSS rhigh w=2u l=16u
XRP52 rptat7_3 rptat7_4 VSS rhigh w=2u l=16u
XRP53 rptat7_4 rptat7_5 VSS rhigh w=2u l=16u
XRP54 rptat7_5 rptat7_6 VSS rhigh w=2u l=16u
XRP55 rptat7_6 rptat7_7 VSS rhigh w=2u l=16u
XRP56 rptat7_7 z VSS rhigh w=2u l=16u
XRP57 y rptat8_1 VSS rhigh w=2u l=16u
XRP58 rptat8_1 rptat8_2 VSS rhigh w=2u l=16u
XRP59 rptat8_2 rptat8_3 VSS rhigh w=2u l=16u
XRP60 rptat8_3 rptat8_4 VSS rhigh w=2u l=16u
XRP61 rptat8_4 rptat8_5 VSS rhigh w=2u l=16u
XRP62 rptat8_5 rptat8_6 VSS rhigh w=2u l=16u
XRP63 rptat8_6 rptat8_7 VSS rhigh w=2u l=16u
XRP64 rptat8_7 z VSS rhigh w=2u l=16u

* LEG SOURCE SWITCHES
* NMOS alone, because a PMOS half hardly conducts at Vbe levels. S1 and S1B overlap at each edge, so a leg
* source is never left open and VBP holds through the CHOP1 edge.
XSNPX legp_source S1B x VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ small for little charge injection, Ron mismatch about 10 uV of X - Y
XSNQY legq_source S1B y VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNPY legp_source S1 y VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNQX legq_source S1 x VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FLOATING LEGS
XNLP legp_middle vbn legp_source VSS sg13_hv_nmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ dVgs sigma about 1.3 mV sets the one-state spread
XNLQ legq_middle vbn legq_source VSS sg13_hv_nmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XNCP legp_drain VBNC legp_middle VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ W/L 4, five times the VBNC replica
XNCQ legq_drain VBNC legq_middle VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LEG DRAIN SWITCHES
* VBPO is the loop's output and VBP the mirror gate line. The level above joins them, and the
* loop bench opens the pair. The PMOS halves take S1 and S1B, so both halves of both switches are off
* while the sources overlap. Otherwise vbn and VBPO short for a few ns and VBP loses tens of mV.
XSNPA legp_drain C1B vbn VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPPA legp_drain S1 vbn VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNQB legq_drain C1B VBPO VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPQB legq_drain S1 VBPO VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNPB legp_drain C1 VBPO VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPPB legp_drain S1B VBPO VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNQA legq_drain C1 vbn VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPQA legq_drain S1B vbn VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS CASCODES
XPCA vbn VBPC mirror_a VREG sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ vdsat 0.16 V at slow_cold, 0.29 V at fast_hot
XPCB VBPO VBPC mirror_b VREG sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR SWITCHES
XSN1A mirror1 C0B mirror_a VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP1A mirror1 C0 mirror_a VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN2B mirror2 C0B mirror_b VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP2B mirror2 C0 mirror_b VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN1B mirror1 C0 mirror_b VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP1B mirror1 C0B mirror_b VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN2A mirror2 C0 mirror_a VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP2A mirror2 C0B mirror_a VREG sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR
XPM1 mirror1 VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 320 um2 for the unchopped copy ratio, larger slows start-up
XPM2 mirror2 VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* COPIES
XPOUT1 copy_out1 VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPOUT1C IOUT VBPC copy_out1 VREG sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPOUT2 copy_out2 VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPOUT2C IOUT VBPC copy_out2 VREG sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPBLEED copy_bleed VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPBLEEDC IBL VBPC copy_bleed VREG sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The bias copy has no cascode because VBNC comes within 0.5 V of VREG at fast_hot.
XPBIAS VBNC VBP VREG VREG sg13_hv_pmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends ptat_core
