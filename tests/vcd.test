# VCD reader against a recorded stand-in run of the co-simulation harness

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ctrl_vcd.tcl]
source [file join $here .. scripts tdc_code.tcl]
# The reader's inputs are written into a temporary folder from the lines below, so that no
# recorded file sits in the repository. The stand-in records come from one run of the harness
# with a stand-in column; the truncated and unknown-code records are cut from it by hand.
set cases [file join [::tcltest::temporaryDirectory] vcd_cases]
file delete -force $cases
file mkdir [file join $cases standin]
proc write_case {name lines} {
    global cases
    set handle [open [file join $cases $name] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
write_case standin/ctrl_codes.vcd [list \
    "\$date December 19, 2026 20:39:40 \$end" \
    "\$version ngspice 45 \$end" \
    "\$timescale 1 ps \$end" \
    "\$var wire 1 ! xctrl.d_done \$end" \
    "\$var wire 1 \" xctrl.d_arm \$end" \
    "\$var wire 1 # xctrl.d_frst \$end" \
    "\$var wire 1 \$ xctrl.d_tm \$end" \
    "\$var wire 1 % xctrl.d_tm_sel_2 \$end" \
    "\$var wire 1 & xctrl.d_tm_sel_1 \$end" \
    "\$var wire 1 ' xctrl.d_tm_sel_0 \$end" \
    "\$var wire 1 ( xctrl.d_tm_same \$end" \
    "\$var wire 1 ) xctrl.d_tm_dither_1 \$end" \
    "\$var wire 1 * xctrl.d_tm_dither_0 \$end" \
    "\$var wire 1 + xctrl.d_win \$end" \
    "\$var wire 1 , xctrl.d_code_14 \$end" \
    "\$var wire 1 - xctrl.d_code_13 \$end" \
    "\$var wire 1 . xctrl.d_code_12 \$end" \
    "\$var wire 1 / xctrl.d_code_11 \$end" \
    "\$var wire 1 0 xctrl.d_code_10 \$end" \
    "\$var wire 1 1 xctrl.d_code_9 \$end" \
    "\$var wire 1 2 xctrl.d_code_8 \$end" \
    "\$var wire 1 3 xctrl.d_code_7 \$end" \
    "\$var wire 1 4 xctrl.d_code_6 \$end" \
    "\$var wire 1 5 xctrl.d_code_5 \$end" \
    "\$var wire 1 6 xctrl.d_code_4 \$end" \
    "\$var wire 1 7 xctrl.d_code_3 \$end" \
    "\$var wire 1 8 xctrl.d_code_2 \$end" \
    "\$var wire 1 9 xctrl.d_code_1 \$end" \
    "\$var wire 1 : xctrl.d_code_0 \$end" \
    "\$var wire 1 ; xctrl.d_valid \$end" \
    "\$var wire 1 < xctrl.d_hit \$end" \
    "\$var wire 1 = xctrl.d_crs_12 \$end" \
    "\$var wire 1 > xctrl.d_crs_11 \$end" \
    "\$var wire 1 ? xctrl.d_crs_10 \$end" \
    "\$var wire 1 @ xctrl.d_crs_9 \$end" \
    "\$var wire 1 A xctrl.d_crs_8 \$end" \
    "\$var wire 1 B xctrl.d_crs_7 \$end" \
    "\$var wire 1 C xctrl.d_crs_6 \$end" \
    "\$var wire 1 D xctrl.d_crs_5 \$end" \
    "\$var wire 1 E xctrl.d_crs_4 \$end" \
    "\$var wire 1 F xctrl.d_crs_3 \$end" \
    "\$var wire 1 G xctrl.d_crs_2 \$end" \
    "\$var wire 1 H xctrl.d_crs_1 \$end" \
    "\$var wire 1 I xctrl.d_crs_0 \$end" \
    "\$var wire 1 J xctrl.d_fine_4 \$end" \
    "\$var wire 1 K xctrl.d_fine_3 \$end" \
    "\$var wire 1 L xctrl.d_fine_2 \$end" \
    "\$var wire 1 M xctrl.d_fine_1 \$end" \
    "\$var wire 1 N xctrl.d_fine_0 \$end" \
    "\$enddefinitions \$end" \
    "\$dumpvars" \
    "0!" \
    "0\"" \
    "0#" \
    "0\$" \
    "0%" \
    "0&" \
    "0'" \
    "0(" \
    "0)" \
    "0*" \
    "0+" \
    "0," \
    "0-" \
    "0." \
    "0/" \
    "00" \
    "01" \
    "02" \
    "03" \
    "04" \
    "05" \
    "06" \
    "07" \
    "08" \
    "09" \
    "0:" \
    "0;" \
    "0<" \
    "0=" \
    "0>" \
    "0?" \
    "0@" \
    "0A" \
    "0B" \
    "0C" \
    "0D" \
    "0E" \
    "0F" \
    "0G" \
    "0H" \
    "0I" \
    "0J" \
    "0K" \
    "0L" \
    "0M" \
    "0N" \
    "\$end" \
    "#56036" \
    "1#" \
    "#76036" \
    "1\"" \
    "0#" \
    "#84070" \
    "1!" \
    "#116100" \
    "0\"" \
    "#125001" \
    "0!" \
    "#126036" \
    "13" \
    "14" \
    "15" \
    "17" \
    "1;" \
    "1<" \
    "1F" \
    "1G" \
    "1H" \
    "1I" \
    "1K" \
    "#136036" \
    "0;" \
    "#206036" \
    "1#" \
    "#226036" \
    "1\"" \
    "0#" \
    "#234071" \
    "1!" \
    "#266036" \
    "0\"" \
    "#275001" \
    "0!" \
    "#276036" \
    "1;" \
    "#286036" \
    "0;" \
    "#356036" \
    "1#" \
    "#376036" \
    "1\"" \
    "0#" \
    "#384071" \
    "1!" \
    "#416036" \
    "0\"" \
    "#425001" \
    "0!" \
    "#426036" \
    "1;" \
    "#436036" \
    "0;" \
    "#516035" \
    "1#" \
    "#526036" \
    "1\$" \
    "#546036" \
    "0#" \
    "#556036" \
    "1+" \
    "#956036" \
    "0+" \
    "#1006035" \
    "1#" \
    "#1036100" \
    "0#" \
    "#1046036" \
    "1\"" \
    "1+" \
    "#1054071" \
    "1!" \
    "#1086101" \
    "0\"" \
    "0+" \
    "#1095001" \
    "0!" \
    "#1096101" \
    "1#" \
    "#1106101" \
    "1*" \
    "#1126101" \
    "0#" \
    "#1136036" \
    "1\"" \
    "1+" \
    "#1144071" \
    "1!" \
    "#1176036" \
    "0\"" \
    "0+" \
    "#1185001" \
    "0!" \
    "#1186101" \
    "1#" \
    "#1196101" \
    "1)" \
    "0*" \
    "#1216101" \
    "0#" \
    "#1226036" \
    "1\"" \
    "1+" \
    "#1234071" \
    "1!" \
    "#1266036" \
    "0\"" \
    "0+" \
    "#1275001" \
    "0!" \
    "#1276101" \
    "1#" \
    "#1286036" \
    "1*" \
    "#1306101" \
    "0#" \
    "#1316036" \
    "1\"" \
    "1+" \
    "#1324071" \
    "1!" \
    "#1356036" \
    "0\"" \
    "0+" \
    "#1365000" \
    "0!" \
    "#1366036" \
    "1#" \
    "#1376036" \
    "1'" \
    "0)" \
    "0*" \
    "#1396036" \
    "0#" \
    "#1406036" \
    "1\"" \
    "1+" \
    "#1414071" \
    "1!" \
    "#1446036" \
    "0\"" \
    "0+" \
    "#1455000" \
    "0!" \
    "#1456101" \
    "1#" \
    "#1466036" \
    "1*" \
    "#1486036" \
    "0#" \
    "#1496036" \
    "1\"" \
    "1+" \
    "#1504071" \
    "1!" \
    "#1536036" \
    "0\"" \
    "0+" \
    "#1545000" \
    "0!" \
    "#1546101" \
    "1#" \
    "#1556036" \
    "1)" \
    "0*" \
    "#1576036" \
    "0#" \
    "#1586036" \
    "1\"" \
    "1+" \
    "#1594071" \
    "1!" \
    "#1626036" \
    "0\"" \
    "0+" \
    "#1635000" \
    "0!" \
    "#1636101" \
    "1#" \
    "#1646036" \
    "1*" \
    "#1666036" \
    "0#" \
    "#1676101" \
    "1\"" \
    "1+" \
    "#1684071" \
    "1!" \
    "#1716036" \
    "0\"" \
    "0+" \
    "#1725000" \
    "0!" \
    "#1726101" \
    "1#" \
    "#1736036" \
    "1&" \
    "0'" \
    "0)" \
    "0*" \
    "#1756036" \
    "0#" \
    "#1766101" \
    "1\"" \
    "1+" \
    "#1774071" \
    "1!" \
    "#1806036" \
    "0\"" \
    "0+" \
    "#1815001" \
    "0!" \
    "#1816036" \
    "1#" \
    "#1826036" \
    "1*" \
    "#1846036" \
    "0#" \
    "#1856101" \
    "1\"" \
    "1+" \
    "#1864071" \
    "1!" \
    "#1896036" \
    "0\"" \
    "0+" \
    "#1905001" \
    "0!" \
    "#1906036" \
    "1#" \
    "#1916035" \
    "1)" \
    "0*" \
    "#1936036" \
    "0#" \
    "#1946035" \
    "1\"" \
    "1+" \
    "#1954071" \
    "1!" \
    "#1986035" \
    "0\"" \
    "0+" \
    "#1995000" \
    "0!" \
    "#1996035" \
    "1#" \
    "#2006035" \
    "1*" \
    "#2026036" \
    "0#" \
    "#2036035" \
    "1\"" \
    "1+" \
    "#2044071" \
    "1!" \
    "#2076035" \
    "0\"" \
    "0+" \
    "#2085000" \
    "0!" \
    "#2086035" \
    "1#" \
    "#2096100" \
    "1'" \
    "0)" \
    "0*" \
    "#2116036" \
    "0#" \
    "#2126036" \
    "1\"" \
    "1+" \
    "#2134071" \
    "1!" \
    "#2166036" \
    "0\"" \
    "0+" \
    "#2175000" \
    "0!" \
    "#2176035" \
    "1#" \
    "#2186100" \
    "1*" \
    "#2206036" \
    "0#" \
    "#2216035" \
    "1\"" \
    "1+" \
    "#2224071" \
    "1!" \
    "#2256036" \
    "0\"" \
    "0+" \
    "#2265000" \
    "0!" \
    "#2266035" \
    "1#" \
    "#2276100" \
    "1)" \
    "0*" \
    "#2296036" \
    "0#" \
    "#2306035" \
    "1\"" \
    "1+" \
    "#2314071" \
    "1!" \
    "#2346036" \
    "0\"" \
    "0+" \
    "#2355000" \
    "0!" \
    "#2356035" \
    "1#" \
    "#2366100" \
    "1*" \
    "#2386036" \
    "0#" \
    "#2396035" \
    "1\"" \
    "1+" \
    "#2404071" \
    "1!" \
    "#2436036" \
    "0\"" \
    "0+" \
    "#2445000" \
    "0!" \
    "#2446035" \
    "1#" \
    "#2456100" \
    "1%" \
    "0&" \
    "0'" \
    "0)" \
    "0*" \
    "#2476036" \
    "0#" \
    "#2486035" \
    "1\"" \
    "1+" \
    "#2494071" \
    "1!" \
    "#2526035" \
    "0\"" \
    "0+" \
    "#2535000" \
    "0!" \
    "#2536035" \
    "1#" \
    "#2546100" \
    "1*" \
    "#2566036" \
    "0#" \
    "#2576035" \
    "1\"" \
    "1+" \
    "#2584071" \
    "1!" \
    "#2616035" \
    "0\"" \
    "0+" \
    "#2625000" \
    "0!" \
    "#2626035" \
    "1#" \
    "#2636036" \
    "1)" \
    "0*" \
    "#2656036" \
    "0#" \
    "#2666035" \
    "1\"" \
    "1+" \
    "#2674071" \
    "1!" \
    "#2706035" \
    "0\"" \
    "0+" \
    "#2715000" \
    "0!" \
    "#2716035" \
    "1#" \
    "#2726036" \
    "1*" \
    "#2746036" \
    "0#" \
    "#2756035" \
    "1\"" \
    "1+" \
    "#2764071" \
    "1!" \
    "#2796035" \
    "0\"" \
    "0+" \
    "#2805000" \
    "0!" \
    "#2806035" \
    "1#" \
    "#2816036" \
    "1'" \
    "0)" \
    "0*" \
    "#2836035" \
    "0#" \
    "#2846035" \
    "1\"" \
    "1+" \
    "#2854071" \
    "1!" \
    "#2886035" \
    "0\"" \
    "0+" \
    "#2895000" \
    "0!" \
    "#2896035" \
    "1#" \
    "#2906100" \
    "1*" \
    "#2926035" \
    "0#" \
    "#2936035" \
    "1\"" \
    "1+" \
    "#2944071" \
    "1!" \
    "#2976035" \
    "0\"" \
    "0+" \
    "#2985000" \
    "0!" \
    "#2986036" \
    "1#" \
    "#2996036" \
    "1)" \
    "0*" \
    "#3016035" \
    "0#" \
    "#3026035" \
    "1\"" \
    "1+" \
    "#3034071" \
    "1!" \
    "#3066035" \
    "0\"" \
    "0+" \
    "#3075000" \
    "0!" \
    "#3076036" \
    "1#" \
    "#3086036" \
    "1*" \
    "#3106035" \
    "0#" \
    "#3116035" \
    "1\"" \
    "1+" \
    "#3124071" \
    "1!" \
    "#3156035" \
    "0\"" \
    "0+" \
    "#3165000" \
    "0!" \
    "#3166036" \
    "1#" \
    "#3176036" \
    "1&" \
    "0'" \
    "0)" \
    "0*" \
    "#3196035" \
    "0#" \
    "#3206035" \
    "1\"" \
    "1+" \
    "#3214071" \
    "1!" \
    "#3246035" \
    "0\"" \
    "0+" \
    "#3255000" \
    "0!" \
    "#3256036" \
    "1#" \
    "#3266036" \
    "1*" \
    "#3286035" \
    "0#" \
    "#3296036" \
    "1\"" \
    "1+" \
    "#3304071" \
    "1!" \
    "#3336035" \
    "0\"" \
    "0+" \
    "#3345000" \
    "0!" \
    "#3346100" \
    "1#" \
    "#3356036" \
    "1)" \
    "0*" \
    "#3376035" \
    "0#" \
    "#3386036" \
    "1\"" \
    "1+" \
    "#3394071" \
    "1!" \
    "#3426035" \
    "0\"" \
    "0+" \
    "#3435000" \
    "0!" \
    "#3436100" \
    "1#" \
    "#3446036" \
    "1*" \
    "#3466035" \
    "0#" \
    "#3476036" \
    "1\"" \
    "1+" \
    "#3484071" \
    "1!" \
    "#3516036" \
    "0\"" \
    "0+" \
    "#3525001" \
    "0!" \
    "#3526036" \
    "1#" \
    "#3536036" \
    "1'" \
    "0)" \
    "0*" \
    "#3556035" \
    "0#" \
    "#3566036" \
    "1\"" \
    "1+" \
    "#3574071" \
    "1!" \
    "#3606036" \
    "0\"" \
    "0+" \
    "#3615001" \
    "0!" \
    "#3616036" \
    "1#" \
    "#3626036" \
    "1*" \
    "#3646035" \
    "0#" \
    "#3656100" \
    "1\"" \
    "1+" \
    "#3664071" \
    "1!" \
    "#3696036" \
    "0\"" \
    "0+" \
    "#3705001" \
    "0!" \
    "#3706036" \
    "1#" \
    "#3716036" \
    "1)" \
    "0*" \
    "#3736036" \
    "0#" \
    "#3746036" \
    "1\"" \
    "1+" \
    "#3754071" \
    "1!" \
    "#3786036" \
    "0\"" \
    "0+" \
    "#3795001" \
    "0!" \
    "#3796036" \
    "1#" \
    "#3806036" \
    "1*" \
    "#3826035" \
    "0#" \
    "#3836101" \
    "1\"" \
    "1+" \
    "#3844071" \
    "1!" \
    "#3876036" \
    "0\"" \
    "0+" \
    "#3885001" \
    "0!" \
    "#3886036" \
    "1#" \
    "#3896036" \
    "0%" \
    "0&" \
    "0'" \
    "1(" \
    "0)" \
    "0*" \
    "#3916035" \
    "0#" \
    "#3926101" \
    "1\"" \
    "1+" \
    "#3934071" \
    "1!" \
    "#3966036" \
    "0\"" \
    "0+" \
    "#3975001" \
    "0!" \
    "#3976036" \
    "1#" \
    "#3986035" \
    "1*" \
    "#4006035" \
    "0#" \
    "#4016101" \
    "1\"" \
    "1+" \
    "#4024071" \
    "1!" \
    "#4056036" \
    "0\"" \
    "0+" \
    "#4065001" \
    "0!" \
    "#4066036" \
    "1#" \
    "#4076035" \
    "1)" \
    "0*" \
    "#4096035" \
    "0#" \
    "#4106101" \
    "1\"" \
    "1+" \
    "#4114071" \
    "1!" \
    "#4146036" \
    "0\"" \
    "0+" \
    "#4155001" \
    "0!" \
    "#4156036" \
    "1#" \
    "#4166035" \
    "1*" \
    "#4186101" \
    "0#" \
    "#4196101" \
    "1\"" \
    "1+" \
    "#4204071" \
    "1!" \
    "#4236036" \
    "0\"" \
    "0+" \
    "#4245001" \
    "0!" \
    "#4246036" \
    "1#" \
    "#4256036" \
    "0\$" \
    "0(" \
    "0)" \
    "0*" \
    "#4296101" \
    "1\"" \
    "0#" \
    "#4303970" \
    "1!" \
    "#4336036" \
    "0\"" \
    "#4345001" \
    "0!" \
    "#4346036" \
    "03" \
    "04" \
    "05" \
    "16" \
    "07" \
    "18" \
    "19" \
    "1;" \
    "#4356036" \
    "0;" \
    "#4426036" \
    "1#" \
    "#4446036" \
    "1\"" \
    "0#" \
    "#4454071" \
    "1!" \
    "#4486036" \
    "0\"" \
    "#4495001" \
    "0!" \
    "#4496036" \
    "1;" \
    "#4506036" \
    "0;" \
    "#4576036" \
    "1#" \
    "#4596036" \
    "1\"" \
    "0#" \
    "#4604071" \
    "1!" \
    "#4636101" \
    "0\"" \
    "#4645001" \
    "0!" \
    "#4646101" \
    "1;" \
    "#4656036" \
    "0;" \
    "#4726101" \
    "1#" \
    "#4746036" \
    "1\"" \
    "0#" \
    "#4754071" \
    "1!" \
    "#4786036" \
    "0\"" \
    "#4795001" \
    "0!" \
    "#4796036" \
    "1;" \
    "#4806101" \
    "0;" \
    "#4876036" \
    "1#" \
    "#4896101" \
    "1\"" \
    "0#" \
    "#4903968" \
    "1!" \
    "#4936036" \
    "0\"" \
    "#4945001" \
    "0!" \
    "#4946036" \
    "1;" \
    "#4956036" \
    "0;" \
    "#5026036" \
    "1#" \
    "#5046036" \
    "1\"" \
    "0#" \
    "#5054071" \
    "1!" \
    "#5086101" \
    "0\"" \
    "#5095001" \
    "0!" \
    "#5096036" \
    "1;" \
    "#5106036" \
    "0;" \
    "#5176036" \
    "1#" \
    "#5196036" \
    "1\"" \
    "0#" \
    "#5204071" \
    "1!" \
    "#5236036" \
    "0\"" \
    "#5245001" \
    "0!" \
    "#5246036" \
    "1;" \
    "#5256035" \
    "0;" \
    "#5326036" \
    "1#" \
    "#5346035" \
    "1\"" \
    "0#" \
    "#5354071" \
    "1!" \
    "#5386036" \
    "0\"" \
    "#5395001" \
    "0!" \
    "#5396036" \
    "1;" \
    "#5406036" \
    "0;" \
    "#5476036" \
    "1#" \
    "#5496036" \
    "1\"" \
    "0#" \
    "#5504071" \
    "1!" \
    "#5536036" \
    "0\"" \
    "#5545001" \
    "0!" \
    "#5546036" \
    "1;" \
    "#5556036" \
    "0;" \
    "#5626036" \
    "1#" \
    "#5646036" \
    "1\"" \
    "0#" \
    "#5654071" \
    "1!" \
    "#5686036" \
    "0\"" \
    "#5695001" \
    "0!" \
    "#5696035" \
    "1;" \
    "#5706036" \
    "0;" \
    "#5776036" \
    "1#" \
    "#5796036" \
    "1\"" \
    "0#" \
    "#5804071" \
    "1!" \
    "#5836036" \
    "0\"" \
    "#5845001" \
    "0!" \
    "#5846036" \
    "1;" \
    "#5856036" \
    "0;" \
    "#5926036" \
    "1#" \
    "#5946036" \
    "1\"" \
    "0#" \
    "#5954071" \
    "1!" \
    "#5986036" \
    "0\"" \
    "#5995001" \
    "0!" \
    "#5996036" \
    "1;" \
    "#6006036" \
    "0;" \
    "#6076036" \
    "1#" \
    "#6096036" \
    "1\"" \
    "0#" \
    "#6104071" \
    "1!" \
    "#6136035" \
    "0\"" \
    "#6145001" \
    "0!" \
    "#6146036" \
    "1;" \
    "#6156036" \
    "0;" \
    "#6226035" \
    "1#" \
    "#6246036" \
    "1\"" \
    "0#" \
    "#6254071" \
    "1!" \
    "#6286036" \
    "0\"" \
    "#6295001" \
    "0!" \
    "#6296036" \
    "1;" \
    "#6306036" \
    "0;" \
    "#6376036" \
    "1#" \
    "#6396036" \
    "1\"" \
    "0#" \
    "#6404071" \
    "1!" \
    "#6436036" \
    "0\"" \
    "#6445001" \
    "0!" \
    "#6446036" \
    "1;" \
    "#6456036" \
    "0;" \
    "" \
    "" \
    "" \
]
write_case standin/ctrl_tests.vcd [list \
    "\$date December 19, 2026 20:39:40 \$end" \
    "\$version ngspice 45 \$end" \
    "\$timescale 1 ps \$end" \
    "\$var wire 1 ! xctrl.d_nwin_13 \$end" \
    "\$var wire 1 \" xctrl.d_nwin_12 \$end" \
    "\$var wire 1 # xctrl.d_nwin_11 \$end" \
    "\$var wire 1 \$ xctrl.d_nwin_10 \$end" \
    "\$var wire 1 % xctrl.d_nwin_9 \$end" \
    "\$var wire 1 & xctrl.d_nwin_8 \$end" \
    "\$var wire 1 ' xctrl.d_nwin_7 \$end" \
    "\$var wire 1 ( xctrl.d_nwin_6 \$end" \
    "\$var wire 1 ) xctrl.d_nwin_5 \$end" \
    "\$var wire 1 * xctrl.d_nwin_4 \$end" \
    "\$var wire 1 + xctrl.d_nwin_3 \$end" \
    "\$var wire 1 , xctrl.d_nwin_2 \$end" \
    "\$var wire 1 - xctrl.d_nwin_1 \$end" \
    "\$var wire 1 . xctrl.d_nwin_0 \$end" \
    "\$var wire 1 / xctrl.d_kq_63 \$end" \
    "\$var wire 1 0 xctrl.d_kq_62 \$end" \
    "\$var wire 1 1 xctrl.d_kq_61 \$end" \
    "\$var wire 1 2 xctrl.d_kq_60 \$end" \
    "\$var wire 1 3 xctrl.d_kq_59 \$end" \
    "\$var wire 1 4 xctrl.d_kq_58 \$end" \
    "\$var wire 1 5 xctrl.d_kq_57 \$end" \
    "\$var wire 1 6 xctrl.d_kq_56 \$end" \
    "\$var wire 1 7 xctrl.d_kq_55 \$end" \
    "\$var wire 1 8 xctrl.d_kq_54 \$end" \
    "\$var wire 1 9 xctrl.d_kq_53 \$end" \
    "\$var wire 1 : xctrl.d_kq_52 \$end" \
    "\$var wire 1 ; xctrl.d_kq_51 \$end" \
    "\$var wire 1 < xctrl.d_kq_50 \$end" \
    "\$var wire 1 = xctrl.d_kq_49 \$end" \
    "\$var wire 1 > xctrl.d_kq_48 \$end" \
    "\$var wire 1 ? xctrl.d_kq_47 \$end" \
    "\$var wire 1 @ xctrl.d_kq_46 \$end" \
    "\$var wire 1 A xctrl.d_kq_45 \$end" \
    "\$var wire 1 B xctrl.d_kq_44 \$end" \
    "\$var wire 1 C xctrl.d_kq_43 \$end" \
    "\$var wire 1 D xctrl.d_kq_42 \$end" \
    "\$var wire 1 E xctrl.d_kq_41 \$end" \
    "\$var wire 1 F xctrl.d_kq_40 \$end" \
    "\$var wire 1 G xctrl.d_kq_39 \$end" \
    "\$var wire 1 H xctrl.d_kq_38 \$end" \
    "\$var wire 1 I xctrl.d_kq_37 \$end" \
    "\$var wire 1 J xctrl.d_kq_36 \$end" \
    "\$var wire 1 K xctrl.d_kq_35 \$end" \
    "\$var wire 1 L xctrl.d_kq_34 \$end" \
    "\$var wire 1 M xctrl.d_kq_33 \$end" \
    "\$var wire 1 N xctrl.d_kq_32 \$end" \
    "\$var wire 1 O xctrl.d_kq_31 \$end" \
    "\$var wire 1 P xctrl.d_kq_30 \$end" \
    "\$var wire 1 Q xctrl.d_kq_29 \$end" \
    "\$var wire 1 R xctrl.d_kq_28 \$end" \
    "\$var wire 1 S xctrl.d_kq_27 \$end" \
    "\$var wire 1 T xctrl.d_kq_26 \$end" \
    "\$var wire 1 U xctrl.d_kq_25 \$end" \
    "\$var wire 1 V xctrl.d_kq_24 \$end" \
    "\$var wire 1 W xctrl.d_kq_23 \$end" \
    "\$var wire 1 X xctrl.d_kq_22 \$end" \
    "\$var wire 1 Y xctrl.d_kq_21 \$end" \
    "\$var wire 1 Z xctrl.d_kq_20 \$end" \
    "\$var wire 1 \[ xctrl.d_kq_19 \$end" \
    "\$var wire 1 \\ xctrl.d_kq_18 \$end" \
    "\$var wire 1 \] xctrl.d_kq_17 \$end" \
    "\$var wire 1 ^ xctrl.d_kq_16 \$end" \
    "\$var wire 1 _ xctrl.d_kq_15 \$end" \
    "\$var wire 1 ` xctrl.d_kq_14 \$end" \
    "\$var wire 1 a xctrl.d_kq_13 \$end" \
    "\$var wire 1 b xctrl.d_kq_12 \$end" \
    "\$var wire 1 c xctrl.d_kq_11 \$end" \
    "\$var wire 1 d xctrl.d_kq_10 \$end" \
    "\$var wire 1 e xctrl.d_kq_9 \$end" \
    "\$var wire 1 f xctrl.d_kq_8 \$end" \
    "\$var wire 1 g xctrl.d_kq_7 \$end" \
    "\$var wire 1 h xctrl.d_kq_6 \$end" \
    "\$var wire 1 i xctrl.d_kq_5 \$end" \
    "\$var wire 1 j xctrl.d_kq_4 \$end" \
    "\$var wire 1 k xctrl.d_kq_3 \$end" \
    "\$var wire 1 l xctrl.d_kq_2 \$end" \
    "\$var wire 1 m xctrl.d_kq_1 \$end" \
    "\$var wire 1 n xctrl.d_kq_0 \$end" \
    "\$var wire 1 o xctrl.d_f0q_6 \$end" \
    "\$var wire 1 p xctrl.d_f0q_5 \$end" \
    "\$var wire 1 q xctrl.d_f0q_4 \$end" \
    "\$var wire 1 r xctrl.d_f0q_3 \$end" \
    "\$var wire 1 s xctrl.d_f0q_2 \$end" \
    "\$var wire 1 t xctrl.d_f0q_1 \$end" \
    "\$var wire 1 u xctrl.d_f0q_0 \$end" \
    "\$var wire 1 v xctrl.d_tvalid \$end" \
    "\$var wire 1 w xctrl.d_terr \$end" \
    "\$enddefinitions \$end" \
    "\$dumpvars" \
    "0!" \
    "0\"" \
    "0#" \
    "0\$" \
    "0%" \
    "0&" \
    "0'" \
    "0(" \
    "0)" \
    "0*" \
    "0+" \
    "0," \
    "0-" \
    "0." \
    "0/" \
    "00" \
    "01" \
    "02" \
    "03" \
    "04" \
    "05" \
    "06" \
    "07" \
    "08" \
    "09" \
    "0:" \
    "0;" \
    "0<" \
    "0=" \
    "0>" \
    "0?" \
    "0@" \
    "0A" \
    "0B" \
    "0C" \
    "0D" \
    "0E" \
    "0F" \
    "0G" \
    "0H" \
    "0I" \
    "0J" \
    "0K" \
    "0L" \
    "0M" \
    "0N" \
    "0O" \
    "0P" \
    "0Q" \
    "0R" \
    "0S" \
    "0T" \
    "0U" \
    "0V" \
    "0W" \
    "0X" \
    "0Y" \
    "0Z" \
    "0\[" \
    "0\\" \
    "0\]" \
    "0^" \
    "0_" \
    "0`" \
    "0a" \
    "0b" \
    "0c" \
    "0d" \
    "0e" \
    "0f" \
    "0g" \
    "0h" \
    "0i" \
    "0j" \
    "0k" \
    "0l" \
    "0m" \
    "0n" \
    "0o" \
    "0p" \
    "0q" \
    "0r" \
    "0s" \
    "0t" \
    "0u" \
    "0v" \
    "0w" \
    "\$end" \
    "#6035" \
    "10" \
    "18" \
    "1@" \
    "1H" \
    "1P" \
    "1X" \
    "1`" \
    "1h" \
    "#996100" \
    "1*" \
    "1-" \
    "1." \
    "00" \
    "08" \
    "0@" \
    "0H" \
    "0P" \
    "0X" \
    "0`" \
    "0h" \
    "#1086101" \
    "1k" \
    "#1176036" \
    "1j" \
    "0k" \
    "1n" \
    "#1266036" \
    "1k" \
    "#1356036" \
    "1i" \
    "0j" \
    "0k" \
    "1m" \
    "0n" \
    "#1446036" \
    "1c" \
    "1f" \
    "#1536036" \
    "1b" \
    "0c" \
    "1e" \
    "#1626036" \
    "1c" \
    "1d" \
    "0e" \
    "0f" \
    "#1716036" \
    "1a" \
    "0b" \
    "0c" \
    "1e" \
    "#1806036" \
    "1\[" \
    "1^" \
    "#1896036" \
    "1Z" \
    "0\[" \
    "1\]" \
    "#1986035" \
    "1\[" \
    "1\\" \
    "0\]" \
    "0^" \
    "#2076035" \
    "1Y" \
    "0Z" \
    "0\[" \
    "1\]" \
    "#2166036" \
    "1S" \
    "1U" \
    "#2256036" \
    "1R" \
    "0S" \
    "1T" \
    "0U" \
    "1V" \
    "#2346036" \
    "1S" \
    "1U" \
    "#2436036" \
    "1Q" \
    "0R" \
    "0T" \
    "0V" \
    "#2526035" \
    "1K" \
    "1N" \
    "#2616035" \
    "1J" \
    "0K" \
    "1M" \
    "#2706035" \
    "1K" \
    "1L" \
    "0M" \
    "0N" \
    "#2796035" \
    "1I" \
    "0J" \
    "0K" \
    "1M" \
    "#2886035" \
    "1C" \
    "1E" \
    "#2976035" \
    "1B" \
    "0C" \
    "1D" \
    "0E" \
    "1F" \
    "#3066035" \
    "1C" \
    "1E" \
    "#3156035" \
    "1A" \
    "0B" \
    "0D" \
    "0F" \
    "#3246035" \
    "1;" \
    "1=" \
    "#3336035" \
    "1:" \
    "0;" \
    "1<" \
    "0=" \
    "1>" \
    "#3426035" \
    "1;" \
    "1=" \
    "#3516036" \
    "19" \
    "0:" \
    "0<" \
    "0>" \
    "#3606036" \
    "13" \
    "15" \
    "16" \
    "#3696036" \
    "12" \
    "03" \
    "14" \
    "#3786036" \
    "11" \
    "02" \
    "04" \
    "06" \
    "#3876036" \
    "13" \
    "14" \
    "#3966036" \
    "1r" \
    "#4056036" \
    "1q" \
    "0r" \
    "1u" \
    "#4146036" \
    "1r" \
    "#4236036" \
    "1p" \
    "0q" \
    "0r" \
    "1t" \
    "0u" \
    "#4276101" \
    "01" \
    "05" \
    "09" \
    "0=" \
    "0A" \
    "0E" \
    "0I" \
    "0M" \
    "0Q" \
    "0U" \
    "0Y" \
    "0\]" \
    "0a" \
    "0e" \
    "0i" \
    "0m" \
    "1v" \
    "" \
    "" \
    "" \
]
write_case vcd_truncated.vcd [list \
    "\$date December 19, 2026 20:39:40 \$end" \
    "\$version ngspice 45 \$end" \
    "\$timescale 1 ps \$end" \
    "\$var wire 1 ! xctrl.d_done \$end" \
    "\$var wire 1 \" xctrl.d_arm \$end" \
    "\$var wire 1 # xctrl.d_frst \$end" \
    "\$var wire 1 \$ xctrl.d_tm \$end" \
    "\$var wire 1 % xctrl.d_tm_sel_2 \$end" \
    "\$var wire 1 & xctrl.d_tm_sel_1 \$end" \
    "\$var wire 1 ' xctrl.d_tm_sel_0 \$end" \
    "\$var wire 1 ( xctrl.d_tm_same \$end" \
    "\$var wire 1 ) xctrl.d_tm_dither_1 \$end" \
    "\$var wire 1 * xctrl.d_tm_dither_0 \$end" \
    "\$var wire 1 + xctrl.d_win \$end" \
    "\$var wire 1 , xctrl.d_code_14 \$end" \
    "\$var wire 1 - xctrl.d_code_13 \$end" \
    "\$var wire 1 . xctrl.d_code_12 \$end" \
    "\$var wire 1 / xctrl.d_code_11 \$end" \
    "\$var wire 1 0 xctrl.d_code_10 \$end" \
    "\$var wire 1 1 xctrl.d_code_9 \$end" \
    "\$var wire 1 2 xctrl.d_code_8 \$end" \
    "\$var wire 1 3 xctrl.d_code_7 \$end" \
    "\$var wire 1 4 xctrl.d_code_6 \$end" \
    "\$var wire 1 5 xctrl.d_code_5 \$end" \
    "\$var wire 1 6 xctrl.d_code_4 \$end" \
    "\$var wire 1 7 xctrl.d_code_3 \$end" \
    "\$var wire 1 8 xctrl.d_code_2 \$end" \
    "\$var wire 1 9 xctrl.d_code_1 \$end" \
    "\$var wire 1 : xctrl.d_code_0 \$end" \
    "\$var wire 1 ; xctrl.d_valid \$end" \
    "\$var wire 1 < xctrl.d_hit \$end" \
    "\$var wire 1 = xctrl.d_crs_12 \$end" \
    "\$var wire 1 > xctrl.d_crs_11 \$end" \
    "\$var wire 1 ? xctrl.d_crs_10 \$end" \
    "\$var wire 1 @ xctrl.d_crs_9 \$end" \
    "\$var wire 1 A xctrl.d_crs_8 \$end" \
    "\$var wire 1 B xctrl.d_crs_7 \$end" \
    "\$var wire 1 C xctrl.d_crs_6 \$end" \
    "\$var wire 1 D xctrl.d_crs_5 \$end" \
    "\$var wire 1 E xctrl.d_crs_4 \$end" \
    "\$var wire 1 F xctrl.d_crs_3 \$end" \
    "\$var wire 1 G xctrl.d_crs_2 \$end" \
    "\$var wire 1 H xctrl.d_crs_1 \$end" \
    "\$var wire 1 I xctrl.d_crs_0 \$end" \
    "\$var wire 1 J xctrl.d_fine_4" \
]
write_case vcd_unknown_code.vcd [list \
    "\$timescale 1 ps \$end" \
    "\$var wire 1 ! xctrl.d_valid \$end" \
    "\$var wire 1 \" xctrl.d_hit \$end" \
    "\$var wire 1 # xctrl.d_code_1 \$end" \
    "\$var wire 1 \$ xctrl.d_code_0 \$end" \
    "\$var wire 1 % xctrl.d_crs_0 \$end" \
    "\$var wire 1 & xctrl.d_fine_0 \$end" \
    "\$enddefinitions \$end" \
    "\$dumpvars" \
    "0!" \
    "0\"" \
    "0#" \
    "0\$" \
    "0%" \
    "0&" \
    "\$end" \
    "#100000" \
    "1!" \
    "1\"" \
    "x#" \
    "1\$" \
    "#110000" \
    "0!" \
    "" \
]
set run_folder [file join $cases standin]
set codes_vcd [file join $run_folder ctrl_codes.vcd]
set tests_vcd [file join $run_folder ctrl_tests.vcd]

# The stand-in column holds PH = 0x87, CNT = 3, SMP = 0x78, and VT with 8
# ones plus TM_SEL on VT[10:8] and TM_DITHER[0] on VT[11]. It answers each
# ARM with DONE after about 8 ns. MODE rises at 400 ns.

test conversions-count {every VALID pulse is one conversion} {
    llength [dict get [ctrl_vcd::read $codes_vcd $tests_vcd] conversions]
} 18

test conversion-first {the first conversion, with reset weights} {
    set first [lindex [dict get [ctrl_vcd::read $codes_vcd] conversions] 0]
    list [format %.3f [dict get $first time_ns]] [dict get $first hit] [dict get $first code] \
        [dict get $first crs] [dict get $first fine]
} {126.036 1 232 15 8}

test conversion-after-test {the last conversion uses the measured weights} {
    set last [lindex [dict get [ctrl_vcd::read $codes_vcd] conversions] end]
    list [dict get $last code] [dict get $last crs] [dict get $last fine]
} {22 15 8}

test test-results {window count, test sums and flags} {
    set test [dict get [ctrl_vcd::read $codes_vcd $tests_vcd] test]
    list [dict get $test nwin] [dict get $test kq] [dict get $test f0q] \
        [dict get $test tvalid] [dict get $test terr] [format %.3f [dict get $test tvalid_ns]]
} {19 {0 4 4 8 4 8 8 12} 34 1 0 4276.101}

test file-order {the files may come in either order} {
    set test [dict get [ctrl_vcd::read $tests_vcd $codes_vcd] test]
    dict get $test kq
} {0 4 4 8 4 8 8 12}

test agrees-with-reference {codes match the reference arithmetic on the stand-in state} {
    set run [ctrl_vcd::read $codes_vcd $tests_vcd]
    set c [tdc_code::coarse 0 3 0x87 0x78]
    set groups {}
    for {set pair 0} {$pair < 9} {incr pair} {
        set sel [expr {$pair < 8 ? $pair : 0}]
        set group {}
        for {set d 0} {$d < 4} {incr d} {
            lappend group [expr {8 + [tdc_code::ones $sel] + ($d & 1)}]
        }
        lappend groups $group
    }
    set weights [tdc_code::weights $groups]
    list [expr {[dict get $weights kq] eq [dict get $run test kq]}] \
        [expr {[dict get $weights f0q] == [dict get $run test f0q]}] \
        [tdc_code::code {16 16 16 16 16 16 16 16} 0 $c 8] \
        [tdc_code::code [dict get $weights k] [dict get $weights f0] $c 8]
} {1 1 232 22}

test run-folder {a run folder reads as its two files} {
    set run [ctrl_vcd::read $run_folder]
    list [llength [dict get $run conversions]] [dict get $run test nwin]
} {18 19}

test empty-folder {a folder without VCD files is an error} -body {
    ctrl_vcd::read [file join $cases]
} -returnCodes error -match glob -result {*holds no ctrl_*.vcd}

test codes-only {without the test file there are no test results} {
    dict exists [ctrl_vcd::read $codes_vcd] test
} 0

test unknown-bit {an unknown code bit at VALID is an error} -body {
    ctrl_vcd::read [file join $cases vcd_unknown_code.vcd]
} -returnCodes error -match glob -result {field code has bit 1 at x}

test truncated {a file cut in its header is an error} -body {
    ctrl_vcd::read [file join $cases vcd_truncated.vcd]
} -returnCodes error -match glob -result {*no $enddefinitions}

test missing-file {a missing file is an error} -body {
    ctrl_vcd::read [file join $cases no_such.vcd]
} -returnCodes error -match glob -result {couldn't open*}

test no-files {no file at all is an error} -body {
    ctrl_vcd::read
} -returnCodes error -match glob -result {usage:*}

# fine codes of the test steps

proc snapshots {} {
    set kq 0
    set f0q 0
    set list {}
    for {set step 0} {$step < 36} {incr step} {
        set pair [expr {$step / 4}]
        set code [expr {$pair < 8 ? 12 + $pair + ($step & 3) : 3 + ($step & 3)}]
        if {$pair < 8} {
            set kq [expr {$kq + ($code << (8 * $pair))}]
        } else {
            incr f0q $code
        }
        lappend list [list $kq $f0q]
    }
    return $list
}

test step-codes {each step's code from the sums at its end} {
    set codes [ctrl_vcd::step_codes [snapshots]]
    list [lrange $codes 0 5] [lrange $codes 28 end]
} {{12 13 14 15 13 14} {19 20 21 22 3 4 5 6}}

test step-codes-short {a record without 36 steps gives no codes} {
    ctrl_vcd::step_codes [lrange [snapshots] 1 end]
} {}

cleanupTests
