tdc bench: enable widths 0 to 500 ps and a fine sweep across the counted edge, read through the decode
.include circuits/tdc.spice

.param wflush=3600 wfine=2500

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2} $ threshold for the measures only

* rst and clr at start, rst again before each fine slot
Vrst rst 0 pwl(0 {vdd} 500p {vdd} 530p 0
+ 1000p 0 1030p {vdd} 1400p {vdd} 1430p 0
+ 8500p 0 8530p {vdd} 8900p {vdd} 8930p 0
+ 16000p 0 16030p {vdd} 16400p {vdd} 16430p 0
+ 23500p 0 23530p {vdd} 23900p {vdd} 23930p 0
+ 31000p 0 31030p {vdd} 31400p {vdd} 31430p 0
+ 38500p 0 38530p {vdd} 38900p {vdd} 38930p 0
+ 46000p 0 46030p {vdd} 46400p {vdd} 46430p 0
+ 53500p 0 53530p {vdd} 53900p {vdd} 53930p 0
+ 61000p 0 61030p {vdd} 61400p {vdd} 61430p 0
+ 68500p 0 68530p {vdd} 68900p {vdd} 68930p 0
+ 76000p 0 76030p {vdd} 76400p {vdd} 76430p 0
+ 83500p 0 83530p {vdd} 83900p {vdd} 83930p 0
+ 91000p 0 91030p {vdd} 91400p {vdd} 91430p 0
+ 98500p 0 98530p {vdd} 98900p {vdd} 98930p 0
+ 106000p 0 106030p {vdd} 106400p {vdd} 106430p 0
+ 113500p 0 113530p {vdd} 113900p {vdd} 113930p 0
+ 121000p 0 121030p {vdd} 121400p {vdd} 121430p 0
+ 128500p 0 128530p {vdd} 128900p {vdd} 128930p 0
+ 136000p 0 136030p {vdd} 136400p {vdd} 136430p 0
+ 143500p 0 143530p {vdd} 143900p {vdd} 143930p 0
+ 151000p 0 151030p {vdd} 151400p {vdd} 151430p 0
+ 158500p 0 158530p {vdd} 158900p {vdd} 158930p 0
+ 166000p 0 166030p {vdd} 166400p {vdd} 166430p 0
+ 173500p 0 173530p {vdd} 173900p {vdd} 173930p 0
+ 181000p 0 181030p {vdd} 181400p {vdd} 181430p 0)
Vclr clr 0 pwl(0 {vdd} 500p {vdd} 530p 0)

* enable source pair, 8 ps edges, widths in ps
* Each fine slot resets the ring, flushes it into state 18 and then runs it across the counted
* edge of n in 2 ps steps, from 36 ps below to 12 ps above the width at which tap20 crosses half
* supply as en does, since the ring runs on after en by up to 30 ps (slow). The coarse widths follow,
* 0 to 500 ps, with the ring holding its phase,
* each reading the difference of two positions. A negative width reads the same with the other
* sign, so scripts/tdc_fit.py mirrors them to cover -500 to 500 ps.
Vsen sen 0 pwl(
+ 0 0 1596p 0 1604p {vdd} {(1596+wflush)*1p} {vdd}
+ {(1604+wflush)*1p} 0 5396p 0 5404p {vdd} {(5396+wfine-36)*1p} {vdd}
+ {(5404+wfine-36)*1p} 0 9096p 0 9104p {vdd} {(9096+wflush)*1p} {vdd}
+ {(9104+wflush)*1p} 0 12896p 0 12904p {vdd} {(12896+wfine-34)*1p} {vdd}
+ {(12904+wfine-34)*1p} 0 16596p 0 16604p {vdd} {(16596+wflush)*1p} {vdd}
+ {(16604+wflush)*1p} 0 20396p 0 20404p {vdd} {(20396+wfine-32)*1p} {vdd}
+ {(20404+wfine-32)*1p} 0 24096p 0 24104p {vdd} {(24096+wflush)*1p} {vdd}
+ {(24104+wflush)*1p} 0 27896p 0 27904p {vdd} {(27896+wfine-30)*1p} {vdd}
+ {(27904+wfine-30)*1p} 0 31596p 0 31604p {vdd} {(31596+wflush)*1p} {vdd}
+ {(31604+wflush)*1p} 0 35396p 0 35404p {vdd} {(35396+wfine-28)*1p} {vdd}
+ {(35404+wfine-28)*1p} 0 39096p 0 39104p {vdd} {(39096+wflush)*1p} {vdd}
+ {(39104+wflush)*1p} 0 42896p 0 42904p {vdd} {(42896+wfine-26)*1p} {vdd}
+ {(42904+wfine-26)*1p} 0 46596p 0 46604p {vdd} {(46596+wflush)*1p} {vdd}
+ {(46604+wflush)*1p} 0 50396p 0 50404p {vdd} {(50396+wfine-24)*1p} {vdd}
+ {(50404+wfine-24)*1p} 0 54096p 0 54104p {vdd} {(54096+wflush)*1p} {vdd}
+ {(54104+wflush)*1p} 0 57896p 0 57904p {vdd} {(57896+wfine-22)*1p} {vdd}
+ {(57904+wfine-22)*1p} 0 61596p 0 61604p {vdd} {(61596+wflush)*1p} {vdd}
+ {(61604+wflush)*1p} 0 65396p 0 65404p {vdd} {(65396+wfine-20)*1p} {vdd}
+ {(65404+wfine-20)*1p} 0 69096p 0 69104p {vdd} {(69096+wflush)*1p} {vdd}
+ {(69104+wflush)*1p} 0 72896p 0 72904p {vdd} {(72896+wfine-18)*1p} {vdd}
+ {(72904+wfine-18)*1p} 0 76596p 0 76604p {vdd} {(76596+wflush)*1p} {vdd}
+ {(76604+wflush)*1p} 0 80396p 0 80404p {vdd} {(80396+wfine-16)*1p} {vdd}
+ {(80404+wfine-16)*1p} 0 84096p 0 84104p {vdd} {(84096+wflush)*1p} {vdd}
+ {(84104+wflush)*1p} 0 87896p 0 87904p {vdd} {(87896+wfine-14)*1p} {vdd}
+ {(87904+wfine-14)*1p} 0 91596p 0 91604p {vdd} {(91596+wflush)*1p} {vdd}
+ {(91604+wflush)*1p} 0 95396p 0 95404p {vdd} {(95396+wfine-12)*1p} {vdd}
+ {(95404+wfine-12)*1p} 0 99096p 0 99104p {vdd} {(99096+wflush)*1p} {vdd}
+ {(99104+wflush)*1p} 0 102896p 0 102904p {vdd} {(102896+wfine-10)*1p} {vdd}
+ {(102904+wfine-10)*1p} 0 106596p 0 106604p {vdd} {(106596+wflush)*1p} {vdd}
+ {(106604+wflush)*1p} 0 110396p 0 110404p {vdd} {(110396+wfine-8)*1p} {vdd}
+ {(110404+wfine-8)*1p} 0 114096p 0 114104p {vdd} {(114096+wflush)*1p} {vdd}
+ {(114104+wflush)*1p} 0 117896p 0 117904p {vdd} {(117896+wfine-6)*1p} {vdd}
+ {(117904+wfine-6)*1p} 0 121596p 0 121604p {vdd} {(121596+wflush)*1p} {vdd}
+ {(121604+wflush)*1p} 0 125396p 0 125404p {vdd} {(125396+wfine-4)*1p} {vdd}
+ {(125404+wfine-4)*1p} 0 129096p 0 129104p {vdd} {(129096+wflush)*1p} {vdd}
+ {(129104+wflush)*1p} 0 132896p 0 132904p {vdd} {(132896+wfine-2)*1p} {vdd}
+ {(132904+wfine-2)*1p} 0 136596p 0 136604p {vdd} {(136596+wflush)*1p} {vdd}
+ {(136604+wflush)*1p} 0 140396p 0 140404p {vdd} {(140396+wfine+0)*1p} {vdd}
+ {(140404+wfine+0)*1p} 0 144096p 0 144104p {vdd} {(144096+wflush)*1p} {vdd}
+ {(144104+wflush)*1p} 0 147896p 0 147904p {vdd} {(147896+wfine+2)*1p} {vdd}
+ {(147904+wfine+2)*1p} 0 151596p 0 151604p {vdd} {(151596+wflush)*1p} {vdd}
+ {(151604+wflush)*1p} 0 155396p 0 155404p {vdd} {(155396+wfine+4)*1p} {vdd}
+ {(155404+wfine+4)*1p} 0 159096p 0 159104p {vdd} {(159096+wflush)*1p} {vdd}
+ {(159104+wflush)*1p} 0 162896p 0 162904p {vdd} {(162896+wfine+6)*1p} {vdd}
+ {(162904+wfine+6)*1p} 0 166596p 0 166604p {vdd} {(166596+wflush)*1p} {vdd}
+ {(166604+wflush)*1p} 0 170396p 0 170404p {vdd} {(170396+wfine+8)*1p} {vdd}
+ {(170404+wfine+8)*1p} 0 174096p 0 174104p {vdd} {(174096+wflush)*1p} {vdd}
+ {(174104+wflush)*1p} 0 177896p 0 177904p {vdd} {(177896+wfine+10)*1p} {vdd}
+ {(177904+wfine+10)*1p} 0 181596p 0 181604p {vdd} {(181596+wflush)*1p} {vdd}
+ {(181604+wflush)*1p} 0 185396p 0 185404p {vdd} {(185396+wfine+12)*1p} {vdd}
+ {(185404+wfine+12)*1p} 0 189996p 0 190004p {vdd} 190006p {vdd}
+ 190014p 0 191496p 0 191504p {vdd} 191516p {vdd}
+ 191524p 0 192996p 0 193004p {vdd} 193026p {vdd}
+ 193034p 0 194496p 0 194504p {vdd} 194536p {vdd}
+ 194544p 0 195996p 0 196004p {vdd} 196046p {vdd}
+ 196054p 0 197496p 0 197504p {vdd} 197556p {vdd}
+ 197564p 0 198996p 0 199004p {vdd} 199066p {vdd}
+ 199074p 0 200496p 0 200504p {vdd} 200576p {vdd}
+ 200584p 0 201996p 0 202004p {vdd} 202086p {vdd}
+ 202094p 0 203496p 0 203504p {vdd} 203596p {vdd}
+ 203604p 0 204996p 0 205004p {vdd} 205106p {vdd}
+ 205114p 0 206496p 0 206504p {vdd} 206616p {vdd}
+ 206624p 0 207996p 0 208004p {vdd} 208126p {vdd}
+ 208134p 0 209496p 0 209504p {vdd} 209636p {vdd}
+ 209644p 0 210996p 0 211004p {vdd} 211146p {vdd}
+ 211154p 0 212496p 0 212504p {vdd} 212656p {vdd}
+ 212664p 0 213996p 0 214004p {vdd} 214166p {vdd}
+ 214174p 0 215496p 0 215504p {vdd} 215676p {vdd}
+ 215684p 0 216996p 0 217004p {vdd} 217186p {vdd}
+ 217194p 0 218496p 0 218504p {vdd} 218696p {vdd}
+ 218704p 0 219996p 0 220004p {vdd} 220206p {vdd}
+ 220214p 0 221496p 0 221504p {vdd} 221716p {vdd}
+ 221724p 0 222996p 0 223004p {vdd} 223226p {vdd}
+ 223234p 0 224496p 0 224504p {vdd} 224736p {vdd}
+ 224744p 0 225996p 0 226004p {vdd} 226246p {vdd}
+ 226254p 0 227496p 0 227504p {vdd} 227756p {vdd}
+ 227764p 0 228996p 0 229004p {vdd} 229266p {vdd}
+ 229274p 0 230496p 0 230504p {vdd} 230776p {vdd}
+ 230784p 0 231996p 0 232004p {vdd} 232286p {vdd}
+ 232294p 0 233496p 0 233504p {vdd} 233796p {vdd}
+ 233804p 0 234996p 0 235004p {vdd} 235306p {vdd}
+ 235314p 0 236496p 0 236504p {vdd} 236816p {vdd}
+ 236824p 0 237996p 0 238004p {vdd} 238326p {vdd}
+ 238334p 0 239496p 0 239504p {vdd} 239836p {vdd}
+ 239844p 0 240996p 0 241004p {vdd} 241346p {vdd}
+ 241354p 0 242496p 0 242504p {vdd} 242856p {vdd}
+ 242864p 0 243996p 0 244004p {vdd} 244366p {vdd}
+ 244374p 0 245496p 0 245504p {vdd} 245876p {vdd}
+ 245884p 0 246996p 0 247004p {vdd} 247386p {vdd}
+ 247394p 0 248496p 0 248504p {vdd} 248896p {vdd}
+ 248904p 0 249996p 0 250004p {vdd} 250406p {vdd}
+ 250414p 0 251496p 0 251504p {vdd} 251916p {vdd}
+ 251924p 0 252996p 0 253004p {vdd} 253426p {vdd}
+ 253434p 0 254496p 0 254504p {vdd} 254936p {vdd}
+ 254944p 0 255996p 0 256004p {vdd} 256446p {vdd}
+ 256454p 0 257496p 0 257504p {vdd} 257956p {vdd}
+ 257964p 0 258996p 0 259004p {vdd} 259466p {vdd}
+ 259474p 0 260496p 0 260504p {vdd} 260976p {vdd}
+ 260984p 0 261996p 0 262004p {vdd} 262486p {vdd}
+ 262494p 0 263496p 0 263504p {vdd} 263996p {vdd}
+ 264004p 0)
Vsenb senb 0 pwl(
+ 0 {vdd} 1596p {vdd} 1604p 0 {(1596+wflush)*1p} 0
+ {(1604+wflush)*1p} {vdd} 5396p {vdd} 5404p 0 {(5396+wfine-36)*1p} 0
+ {(5404+wfine-36)*1p} {vdd} 9096p {vdd} 9104p 0 {(9096+wflush)*1p} 0
+ {(9104+wflush)*1p} {vdd} 12896p {vdd} 12904p 0 {(12896+wfine-34)*1p} 0
+ {(12904+wfine-34)*1p} {vdd} 16596p {vdd} 16604p 0 {(16596+wflush)*1p} 0
+ {(16604+wflush)*1p} {vdd} 20396p {vdd} 20404p 0 {(20396+wfine-32)*1p} 0
+ {(20404+wfine-32)*1p} {vdd} 24096p {vdd} 24104p 0 {(24096+wflush)*1p} 0
+ {(24104+wflush)*1p} {vdd} 27896p {vdd} 27904p 0 {(27896+wfine-30)*1p} 0
+ {(27904+wfine-30)*1p} {vdd} 31596p {vdd} 31604p 0 {(31596+wflush)*1p} 0
+ {(31604+wflush)*1p} {vdd} 35396p {vdd} 35404p 0 {(35396+wfine-28)*1p} 0
+ {(35404+wfine-28)*1p} {vdd} 39096p {vdd} 39104p 0 {(39096+wflush)*1p} 0
+ {(39104+wflush)*1p} {vdd} 42896p {vdd} 42904p 0 {(42896+wfine-26)*1p} 0
+ {(42904+wfine-26)*1p} {vdd} 46596p {vdd} 46604p 0 {(46596+wflush)*1p} 0
+ {(46604+wflush)*1p} {vdd} 50396p {vdd} 50404p 0 {(50396+wfine-24)*1p} 0
+ {(50404+wfine-24)*1p} {vdd} 54096p {vdd} 54104p 0 {(54096+wflush)*1p} 0
+ {(54104+wflush)*1p} {vdd} 57896p {vdd} 57904p 0 {(57896+wfine-22)*1p} 0
+ {(57904+wfine-22)*1p} {vdd} 61596p {vdd} 61604p 0 {(61596+wflush)*1p} 0
+ {(61604+wflush)*1p} {vdd} 65396p {vdd} 65404p 0 {(65396+wfine-20)*1p} 0
+ {(65404+wfine-20)*1p} {vdd} 69096p {vdd} 69104p 0 {(69096+wflush)*1p} 0
+ {(69104+wflush)*1p} {vdd} 72896p {vdd} 72904p 0 {(72896+wfine-18)*1p} 0
+ {(72904+wfine-18)*1p} {vdd} 76596p {vdd} 76604p 0 {(76596+wflush)*1p} 0
+ {(76604+wflush)*1p} {vdd} 80396p {vdd} 80404p 0 {(80396+wfine-16)*1p} 0
+ {(80404+wfine-16)*1p} {vdd} 84096p {vdd} 84104p 0 {(84096+wflush)*1p} 0
+ {(84104+wflush)*1p} {vdd} 87896p {vdd} 87904p 0 {(87896+wfine-14)*1p} 0
+ {(87904+wfine-14)*1p} {vdd} 91596p {vdd} 91604p 0 {(91596+wflush)*1p} 0
+ {(91604+wflush)*1p} {vdd} 95396p {vdd} 95404p 0 {(95396+wfine-12)*1p} 0
+ {(95404+wfine-12)*1p} {vdd} 99096p {vdd} 99104p 0 {(99096+wflush)*1p} 0
+ {(99104+wflush)*1p} {vdd} 102896p {vdd} 102904p 0 {(102896+wfine-10)*1p} 0
+ {(102904+wfine-10)*1p} {vdd} 106596p {vdd} 106604p 0 {(106596+wflush)*1p} 0
+ {(106604+wflush)*1p} {vdd} 110396p {vdd} 110404p 0 {(110396+wfine-8)*1p} 0
+ {(110404+wfine-8)*1p} {vdd} 114096p {vdd} 114104p 0 {(114096+wflush)*1p} 0
+ {(114104+wflush)*1p} {vdd} 117896p {vdd} 117904p 0 {(117896+wfine-6)*1p} 0
+ {(117904+wfine-6)*1p} {vdd} 121596p {vdd} 121604p 0 {(121596+wflush)*1p} 0
+ {(121604+wflush)*1p} {vdd} 125396p {vdd} 125404p 0 {(125396+wfine-4)*1p} 0
+ {(125404+wfine-4)*1p} {vdd} 129096p {vdd} 129104p 0 {(129096+wflush)*1p} 0
+ {(129104+wflush)*1p} {vdd} 132896p {vdd} 132904p 0 {(132896+wfine-2)*1p} 0
+ {(132904+wfine-2)*1p} {vdd} 136596p {vdd} 136604p 0 {(136596+wflush)*1p} 0
+ {(136604+wflush)*1p} {vdd} 140396p {vdd} 140404p 0 {(140396+wfine+0)*1p} 0
+ {(140404+wfine+0)*1p} {vdd} 144096p {vdd} 144104p 0 {(144096+wflush)*1p} 0
+ {(144104+wflush)*1p} {vdd} 147896p {vdd} 147904p 0 {(147896+wfine+2)*1p} 0
+ {(147904+wfine+2)*1p} {vdd} 151596p {vdd} 151604p 0 {(151596+wflush)*1p} 0
+ {(151604+wflush)*1p} {vdd} 155396p {vdd} 155404p 0 {(155396+wfine+4)*1p} 0
+ {(155404+wfine+4)*1p} {vdd} 159096p {vdd} 159104p 0 {(159096+wflush)*1p} 0
+ {(159104+wflush)*1p} {vdd} 162896p {vdd} 162904p 0 {(162896+wfine+6)*1p} 0
+ {(162904+wfine+6)*1p} {vdd} 166596p {vdd} 166604p 0 {(166596+wflush)*1p} 0
+ {(166604+wflush)*1p} {vdd} 170396p {vdd} 170404p 0 {(170396+wfine+8)*1p} 0
+ {(170404+wfine+8)*1p} {vdd} 174096p {vdd} 174104p 0 {(174096+wflush)*1p} 0
+ {(174104+wflush)*1p} {vdd} 177896p {vdd} 177904p 0 {(177896+wfine+10)*1p} 0
+ {(177904+wfine+10)*1p} {vdd} 181596p {vdd} 181604p 0 {(181596+wflush)*1p} 0
+ {(181604+wflush)*1p} {vdd} 185396p {vdd} 185404p 0 {(185396+wfine+12)*1p} 0
+ {(185404+wfine+12)*1p} {vdd} 189996p {vdd} 190004p 0 190006p 0
+ 190014p {vdd} 191496p {vdd} 191504p 0 191516p 0
+ 191524p {vdd} 192996p {vdd} 193004p 0 193026p 0
+ 193034p {vdd} 194496p {vdd} 194504p 0 194536p 0
+ 194544p {vdd} 195996p {vdd} 196004p 0 196046p 0
+ 196054p {vdd} 197496p {vdd} 197504p 0 197556p 0
+ 197564p {vdd} 198996p {vdd} 199004p 0 199066p 0
+ 199074p {vdd} 200496p {vdd} 200504p 0 200576p 0
+ 200584p {vdd} 201996p {vdd} 202004p 0 202086p 0
+ 202094p {vdd} 203496p {vdd} 203504p 0 203596p 0
+ 203604p {vdd} 204996p {vdd} 205004p 0 205106p 0
+ 205114p {vdd} 206496p {vdd} 206504p 0 206616p 0
+ 206624p {vdd} 207996p {vdd} 208004p 0 208126p 0
+ 208134p {vdd} 209496p {vdd} 209504p 0 209636p 0
+ 209644p {vdd} 210996p {vdd} 211004p 0 211146p 0
+ 211154p {vdd} 212496p {vdd} 212504p 0 212656p 0
+ 212664p {vdd} 213996p {vdd} 214004p 0 214166p 0
+ 214174p {vdd} 215496p {vdd} 215504p 0 215676p 0
+ 215684p {vdd} 216996p {vdd} 217004p 0 217186p 0
+ 217194p {vdd} 218496p {vdd} 218504p 0 218696p 0
+ 218704p {vdd} 219996p {vdd} 220004p 0 220206p 0
+ 220214p {vdd} 221496p {vdd} 221504p 0 221716p 0
+ 221724p {vdd} 222996p {vdd} 223004p 0 223226p 0
+ 223234p {vdd} 224496p {vdd} 224504p 0 224736p 0
+ 224744p {vdd} 225996p {vdd} 226004p 0 226246p 0
+ 226254p {vdd} 227496p {vdd} 227504p 0 227756p 0
+ 227764p {vdd} 228996p {vdd} 229004p 0 229266p 0
+ 229274p {vdd} 230496p {vdd} 230504p 0 230776p 0
+ 230784p {vdd} 231996p {vdd} 232004p 0 232286p 0
+ 232294p {vdd} 233496p {vdd} 233504p 0 233796p 0
+ 233804p {vdd} 234996p {vdd} 235004p 0 235306p 0
+ 235314p {vdd} 236496p {vdd} 236504p 0 236816p 0
+ 236824p {vdd} 237996p {vdd} 238004p 0 238326p 0
+ 238334p {vdd} 239496p {vdd} 239504p 0 239836p 0
+ 239844p {vdd} 240996p {vdd} 241004p 0 241346p 0
+ 241354p {vdd} 242496p {vdd} 242504p 0 242856p 0
+ 242864p {vdd} 243996p {vdd} 244004p 0 244366p 0
+ 244374p {vdd} 245496p {vdd} 245504p 0 245876p 0
+ 245884p {vdd} 246996p {vdd} 247004p 0 247386p 0
+ 247394p {vdd} 248496p {vdd} 248504p 0 248896p 0
+ 248904p {vdd} 249996p {vdd} 250004p 0 250406p 0
+ 250414p {vdd} 251496p {vdd} 251504p 0 251916p 0
+ 251924p {vdd} 252996p {vdd} 253004p 0 253426p 0
+ 253434p {vdd} 254496p {vdd} 254504p 0 254936p 0
+ 254944p {vdd} 255996p {vdd} 256004p 0 256446p 0
+ 256454p {vdd} 257496p {vdd} 257504p 0 257956p 0
+ 257964p {vdd} 258996p {vdd} 259004p 0 259466p 0
+ 259474p {vdd} 260496p {vdd} 260504p 0 260976p 0
+ 260984p {vdd} 261996p {vdd} 262004p 0 262486p 0
+ 262494p {vdd} 263496p {vdd} 263504p 0 263996p 0
+ 264004p {vdd})

* enable drivers, as the enable generator's output stage
XPE1 en1 sen vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ first stage, a quarter of the second
XNE1 en1 sen 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ first stage, a quarter of the second
XPE2 en en1 vdd vdd sg13_lv_pmos w=24.0u l=0.13u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ drives 28 tri-state gates with sharp edges
XNE2 en en1 0 0 sg13_lv_nmos w=12.0u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ drives 28 tri-state gates with sharp edges
XPF1 enb1 senb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ first stage, a quarter of the second
XNF1 enb1 senb 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u $ first stage, a quarter of the second
XPF2 enb enb1 vdd vdd sg13_lv_pmos w=24.0u l=0.13u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u $ drives 28 tri-state gates with sharp edges
XNF2 enb enb1 0 0 sg13_lv_nmos w=12.0u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ drives 28 tri-state gates with sharp edges

* sample follows the fall of en through three inverters
XPS1 s1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ small load on en
XNS1 s1 en 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ small load on en
XPS2 s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ second stage
XNS2 s2 s1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ second stage
XPS3 sample s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ drives 21 latch gates
XNS3 sample s2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives 21 latch gates

Xtdc en enb rst sample clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd 0 tdc

* logic inputs as load
XPOq0 oq0 q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq0 oq0 q0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq1 oq1 q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq1 oq1 q1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq2 oq2 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq2 oq2 q2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq3 oq3 q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq3 oq3 q3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq4 oq4 q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq4 oq4 q4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq5 oq5 q5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq5 oq5 q5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq6 oq6 q6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq6 oq6 q6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq7 oq7 q7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq7 oq7 q7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq8 oq8 q8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq8 oq8 q8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq9 oq9 q9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq9 oq9 q9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq10 oq10 q10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq10 oq10 q10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq11 oq11 q11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq11 oq11 q11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq12 oq12 q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq12 oq12 q12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq13 oq13 q13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq13 oq13 q13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq14 oq14 q14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq14 oq14 q14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq15 oq15 q15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq15 oq15 q15 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq16 oq16 q16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq16 oq16 q16 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq17 oq17 q17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq17 oq17 q17 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq18 oq18 q18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq18 oq18 q18 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq19 oq19 q19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq19 oq19 q19 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOq20 oq20 q20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOq20 oq20 q20 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOn0 on0 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOn0 on0 n0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOn1 on1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOn1 on1 n1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOn2 on2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOn2 on2 n2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOn3 on3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOn3 on3 n3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOm0 om0 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOm0 om0 m0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOm1 om1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOm1 om1 m1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOm2 om2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOm2 om2 m2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
XPOm3 om3 m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, logic input
XNOm3 om3 m3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, logic input
.control
* first pass: a long enable after reset. The flush ends a little after tap17 rises (state 18)
* once the sub-delay lines have settled, so that the latch m follows n and the decode takes n
tran 2p 5300p 0 10p
meas tran trise when v(en)=v(mid) rise=1 from=1500p
meas tran topen when v(xtdc.tap17)=v(mid) rise=1 from=2400p
let wflush = floor((topen - trise + 120e-12) * 1e12)
echo flush width $&wflush ps
set flush = $&wflush
alterparam wflush = $&wflush
reset

* second pass: the width of the next enable at which tap20 rises (state 0) as the ring stops
tran 2p 8500p 0 10p
meas tran tfall when v(en)=v(mid) fall=1 from=1700p
meas tran tcross when v(xtdc.tap20)=v(mid) rise=1 from=5500p
let wstar = floor((tcross - tfall) * 1e12 - 3800 + $flush)
echo counted edge at width $&wstar ps
set fine = $&wstar
alterparam wfine = $&wstar
reset

* third pass, the whole schedule
tran 2p 265000p 0 10p
compose rdtime values 5300e-12 8400e-12 12800e-12 15900e-12 20300e-12 23400e-12 27800e-12 30900e-12 35300e-12 38400e-12 42800e-12 45900e-12 50300e-12 53400e-12 57800e-12 60900e-12 65300e-12 68400e-12 72800e-12 75900e-12 80300e-12 83400e-12 87800e-12 90900e-12 95300e-12 98400e-12 102800e-12 105900e-12 110300e-12 113400e-12 117800e-12 120900e-12 125300e-12 128400e-12 132800e-12 135900e-12 140300e-12 143400e-12 147800e-12 150900e-12 155300e-12 158400e-12 162800e-12 165900e-12 170300e-12 173400e-12 177800e-12 180900e-12 185300e-12 188400e-12 189900e-12 191400e-12 192900e-12 194400e-12 195900e-12 197400e-12 198900e-12 200400e-12 201900e-12 203400e-12 204900e-12 206400e-12 207900e-12 209400e-12 210900e-12 212400e-12 213900e-12 215400e-12 216900e-12 218400e-12 219900e-12 221400e-12 222900e-12 224400e-12 225900e-12 227400e-12 228900e-12 230400e-12 231900e-12 233400e-12 234900e-12 236400e-12 237900e-12 239400e-12 240900e-12 242400e-12 243900e-12 245400e-12 246900e-12 248400e-12 249900e-12 251400e-12 252900e-12 254400e-12 255900e-12 257400e-12 258900e-12 260400e-12 261900e-12 263400e-12 264900e-12
compose rdkind values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
compose rdoffset values 0 4 0 6 0 8 0 10 0 12 0 14 0 16 0 18 0 20 0 22 0 24 0 26 0 28 0 30 0 32 0 34 0 36 0 38 0 40 0 42 0 44 0 46 0 48 0 50 0 52 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400 410 420 430 440 450 460 470 480 490 500
compose rdfine values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let rdwidth = rdoffset + rdfine * ($fine - 40)
echo "time kind width q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3" > tdc_reads.txt
let i = 0
while i < length(rdtime)
  let t = rdtime[i]
  let k = rdkind[i]
  let w = rdwidth[i]
  meas tran vq0 find v(q0) at=$&t
  meas tran vq1 find v(q1) at=$&t
  meas tran vq2 find v(q2) at=$&t
  meas tran vq3 find v(q3) at=$&t
  meas tran vq4 find v(q4) at=$&t
  meas tran vq5 find v(q5) at=$&t
  meas tran vq6 find v(q6) at=$&t
  meas tran vq7 find v(q7) at=$&t
  meas tran vq8 find v(q8) at=$&t
  meas tran vq9 find v(q9) at=$&t
  meas tran vq10 find v(q10) at=$&t
  meas tran vq11 find v(q11) at=$&t
  meas tran vq12 find v(q12) at=$&t
  meas tran vq13 find v(q13) at=$&t
  meas tran vq14 find v(q14) at=$&t
  meas tran vq15 find v(q15) at=$&t
  meas tran vq16 find v(q16) at=$&t
  meas tran vq17 find v(q17) at=$&t
  meas tran vq18 find v(q18) at=$&t
  meas tran vq19 find v(q19) at=$&t
  meas tran vq20 find v(q20) at=$&t
  meas tran vn0 find v(n0) at=$&t
  meas tran vn1 find v(n1) at=$&t
  meas tran vn2 find v(n2) at=$&t
  meas tran vn3 find v(n3) at=$&t
  meas tran vm0 find v(m0) at=$&t
  meas tran vm1 find v(m1) at=$&t
  meas tran vm2 find v(m2) at=$&t
  meas tran vm3 find v(m3) at=$&t
  echo "$&t $&k $&w $&vq0 $&vq1 $&vq2 $&vq3 $&vq4 $&vq5 $&vq6 $&vq7 $&vq8 $&vq9 $&vq10 $&vq11 $&vq12 $&vq13 $&vq14 $&vq15 $&vq16 $&vq17 $&vq18 $&vq19 $&vq20 $&vn0 $&vn1 $&vn2 $&vn3 $&vm0 $&vm1 $&vm2 $&vm3" >> tdc_reads.txt
  let i = i + 1
end
.endc

.end
