* common-mode code behind 1 kOhm and 100 fF, as a register output's edge
.param cm_code=10
vcm0 cmsource0 0 {vdd*(cm_code - 2*floor(cm_code/2))}
rcm0 cmsource0 cm0 1k
ccm0 cm0 0 100f
vcm1 cmsource1 0 {vdd*(floor(cm_code/2) - 2*floor(cm_code/4))}
rcm1 cmsource1 cm1 1k
ccm1 cm1 0 100f
vcm2 cmsource2 0 {vdd*(floor(cm_code/4) - 2*floor(cm_code/8))}
rcm2 cmsource2 cm2 1k
ccm2 cm2 0 100f
vcm3 cmsource3 0 {vdd*floor(cm_code/8)}
rcm3 cmsource3 cm3 1k
ccm3 cm3 0 100f
