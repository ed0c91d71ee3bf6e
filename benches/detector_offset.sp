detector offset bench: lock pair from -40 to +40 ps with the zero count (written by scripts/tdc_deck.py)
.include circuits/tdc.spice

* The default truncation-error tolerance moved edges in the enable path by up to 10 ps between
* otherwise equal slots at slow, so it is tightened to the picosecond this bench resolves.
.option trtol=1

vsupply vdd 0 {vdd}

* clocks, line end and request, 50 ohm sources with 40 ps edges
* t1 to t3 reach only unselected leaves in the lock and zero modes, so they are held low.
vck0 ck0_source 0 pwl(
+ 0.0p 0 280.0p 0 320.0p {vdd} 1113.3p {vdd} 1153.3p 0 1946.7p 0
+ 1986.7p {vdd} 2780.1p {vdd} 2820.1p 0 3613.4p 0 3653.4p {vdd} 4446.8p {vdd}
+ 4486.8p 0 5280.1p 0 5320.1p {vdd} 6113.5p {vdd} 6153.5p 0 6946.8p 0
+ 6986.8p {vdd} 7780.2p {vdd} 7820.2p 0 8613.5p 0 8653.5p {vdd} 9446.9p {vdd}
+ 9486.9p 0 10280.2p 0 10320.2p {vdd} 11113.6p {vdd} 11153.6p 0 11946.9p 0
+ 11986.9p {vdd} 12780.3p {vdd} 12820.3p 0 13613.6p 0 13653.6p {vdd} 14447.0p {vdd}
+ 14487.0p 0 15280.3p 0 15320.3p {vdd} 16113.7p {vdd} 16153.7p 0 16947.0p 0
+ 16987.0p {vdd} 17780.4p {vdd} 17820.4p 0 18613.7p 0 18653.7p {vdd} 19447.1p {vdd}
+ 19487.1p 0 20280.4p 0 20320.4p {vdd} 21113.8p {vdd} 21153.8p 0 21947.1p 0
+ 21987.1p {vdd} 22780.5p {vdd} 22820.5p 0 23613.8p 0 23653.8p {vdd} 24447.2p {vdd}
+ 24487.2p 0 25280.5p 0 25320.5p {vdd} 26113.9p {vdd} 26153.9p 0 26947.2p 0
+ 26987.2p {vdd} 27780.6p {vdd} 27820.6p 0 28613.9p 0 28653.9p {vdd} 29447.3p {vdd}
+ 29487.3p 0 30280.6p 0 30320.6p {vdd} 31114.0p {vdd} 31154.0p 0 31947.3p 0
+ 31987.3p {vdd} 32780.7p {vdd} 32820.7p 0 33614.0p 0 33654.0p {vdd} 34447.4p {vdd}
+ 34487.4p 0 35280.7p 0 35320.7p {vdd} 36114.1p {vdd} 36154.1p 0 36947.4p 0
+ 36987.4p {vdd} 37780.8p {vdd} 37820.8p 0 38614.1p 0 38654.1p {vdd} 39447.4p {vdd}
+ 39487.4p 0 40280.8p 0 40320.8p {vdd} 41114.1p {vdd} 41154.1p 0 41947.5p 0
+ 41987.5p {vdd} 42780.8p {vdd} 42820.8p 0 43614.2p 0 43654.2p {vdd} 44447.5p {vdd}
+ 44487.5p 0 45280.9p 0 45320.9p {vdd} 46114.2p {vdd} 46154.2p 0 46947.6p 0
+ 46987.6p {vdd} 47780.9p {vdd} 47820.9p 0 48614.3p 0 48654.3p {vdd} 49447.6p {vdd}
+ 49487.6p 0 50281.0p 0 50321.0p {vdd} 51114.3p {vdd} 51154.3p 0 51947.7p 0
+ 51987.7p {vdd} 52781.0p {vdd} 52821.0p 0 53614.4p 0 53654.4p {vdd} 54447.7p {vdd}
+ 54487.7p 0 55281.1p 0 55321.1p {vdd} 56114.4p {vdd} 56154.4p 0 56947.8p 0
+ 56987.8p {vdd} 57781.1p {vdd} 57821.1p 0 58614.5p 0 58654.5p {vdd} 59447.8p {vdd}
+ 59487.8p 0 60281.2p 0 60321.2p {vdd} 61114.5p {vdd} 61154.5p 0 61947.9p 0
+ 61987.9p {vdd} 62781.2p {vdd} 62821.2p 0 63614.6p 0 63654.6p {vdd} 64447.9p {vdd}
+ 64487.9p 0 65281.3p 0 65321.3p {vdd} 66114.6p {vdd} 66154.6p 0 66948.0p 0
+ 66988.0p {vdd} 67781.3p {vdd} 67821.3p 0 68614.7p 0 68654.7p {vdd} 69448.0p {vdd}
+ 69488.0p 0 70281.4p 0 70321.4p {vdd} 71114.7p {vdd} 71154.7p 0 71948.1p 0
+ 71988.1p {vdd} 72781.4p {vdd} 72821.4p 0 73614.8p 0 73654.8p {vdd} 74448.1p {vdd}
+ 74488.1p 0 75281.5p 0 75321.5p {vdd} 76114.8p {vdd} 76154.8p 0 76948.2p 0
+ 76988.2p {vdd} 77781.5p {vdd} 77821.5p 0 78614.9p 0 78654.9p {vdd} 79448.2p {vdd}
+ 79488.2p 0 80281.6p 0 80321.6p {vdd} 81114.9p {vdd} 81154.9p 0 81948.3p 0
+ 81988.3p {vdd} 82781.6p {vdd} 82821.6p 0 83615.0p 0 83655.0p {vdd} 84448.3p {vdd}
+ 84488.3p 0 85281.7p 0 85321.7p {vdd} 86115.0p {vdd} 86155.0p 0 86948.4p 0
+ 86988.4p {vdd} 87781.7p {vdd} 87821.7p 0 88615.1p 0 88655.1p {vdd} 89448.4p {vdd}
+ 89488.4p 0 90281.8p 0 90321.8p {vdd} 91115.1p {vdd} 91155.1p 0 91948.5p 0
+ 91988.5p {vdd} 92781.8p {vdd} 92821.8p 0 93615.2p 0 93655.2p {vdd} 94448.5p {vdd}
+ 94488.5p 0 95281.9p 0 95321.9p {vdd} 96115.2p {vdd} 96155.2p 0 96948.6p 0
+ 96988.6p {vdd} 97781.9p {vdd} 97821.9p 0 98615.3p 0 98655.3p {vdd} 99448.6p {vdd}
+ 99488.6p 0 100282.0p 0 100322.0p {vdd} 101115.3p {vdd} 101155.3p 0 101948.7p 0
+ 101988.7p {vdd} 102782.0p {vdd} 102822.0p 0 103615.4p 0 103655.4p {vdd} 104448.7p {vdd}
+ 104488.7p 0 105282.1p 0 105322.1p {vdd} 106115.4p {vdd} 106155.4p 0 106948.8p 0
+ 106988.8p {vdd} 107782.1p {vdd} 107822.1p 0 108615.5p 0 108655.5p {vdd} 109448.8p {vdd}
+ 109488.8p 0 110282.2p 0 110322.2p {vdd} 111115.5p {vdd} 111155.5p 0 111948.9p 0
+ 111988.9p {vdd} 112782.2p {vdd} 112822.2p 0 113615.6p 0 113655.6p {vdd} 114448.9p {vdd}
+ 114488.9p 0 115282.3p 0 115322.3p {vdd} 116115.6p {vdd} 116155.6p 0 116949.0p 0
+ 116989.0p {vdd} 117782.3p {vdd} 117822.3p 0 118615.7p 0 118655.7p {vdd} 119449.0p {vdd}
+ 119489.0p 0 120282.4p 0 120322.4p {vdd} 121115.7p {vdd} 121155.7p 0 121949.1p 0
+ 121989.1p {vdd} 122782.4p {vdd} 122822.4p 0 123615.8p 0 123655.8p {vdd} 124449.1p {vdd}
+ 124489.1p 0 125282.5p 0 125322.5p {vdd} 126115.8p {vdd} 126155.8p 0)
rck0 ck0_source t0 50
vck0b ck0b_source 0 pwl(
+ 0.0p {vdd} 280.0p {vdd} 320.0p 0 1113.3p 0 1153.3p {vdd} 1946.7p {vdd}
+ 1986.7p 0 2780.1p 0 2820.1p {vdd} 3613.4p {vdd} 3653.4p 0 4446.8p 0
+ 4486.8p {vdd} 5280.1p {vdd} 5320.1p 0 6113.5p 0 6153.5p {vdd} 6946.8p {vdd}
+ 6986.8p 0 7780.2p 0 7820.2p {vdd} 8613.5p {vdd} 8653.5p 0 9446.9p 0
+ 9486.9p {vdd} 10280.2p {vdd} 10320.2p 0 11113.6p 0 11153.6p {vdd} 11946.9p {vdd}
+ 11986.9p 0 12780.3p 0 12820.3p {vdd} 13613.6p {vdd} 13653.6p 0 14447.0p 0
+ 14487.0p {vdd} 15280.3p {vdd} 15320.3p 0 16113.7p 0 16153.7p {vdd} 16947.0p {vdd}
+ 16987.0p 0 17780.4p 0 17820.4p {vdd} 18613.7p {vdd} 18653.7p 0 19447.1p 0
+ 19487.1p {vdd} 20280.4p {vdd} 20320.4p 0 21113.8p 0 21153.8p {vdd} 21947.1p {vdd}
+ 21987.1p 0 22780.5p 0 22820.5p {vdd} 23613.8p {vdd} 23653.8p 0 24447.2p 0
+ 24487.2p {vdd} 25280.5p {vdd} 25320.5p 0 26113.9p 0 26153.9p {vdd} 26947.2p {vdd}
+ 26987.2p 0 27780.6p 0 27820.6p {vdd} 28613.9p {vdd} 28653.9p 0 29447.3p 0
+ 29487.3p {vdd} 30280.6p {vdd} 30320.6p 0 31114.0p 0 31154.0p {vdd} 31947.3p {vdd}
+ 31987.3p 0 32780.7p 0 32820.7p {vdd} 33614.0p {vdd} 33654.0p 0 34447.4p 0
+ 34487.4p {vdd} 35280.7p {vdd} 35320.7p 0 36114.1p 0 36154.1p {vdd} 36947.4p {vdd}
+ 36987.4p 0 37780.8p 0 37820.8p {vdd} 38614.1p {vdd} 38654.1p 0 39447.4p 0
+ 39487.4p {vdd} 40280.8p {vdd} 40320.8p 0 41114.1p 0 41154.1p {vdd} 41947.5p {vdd}
+ 41987.5p 0 42780.8p 0 42820.8p {vdd} 43614.2p {vdd} 43654.2p 0 44447.5p 0
+ 44487.5p {vdd} 45280.9p {vdd} 45320.9p 0 46114.2p 0 46154.2p {vdd} 46947.6p {vdd}
+ 46987.6p 0 47780.9p 0 47820.9p {vdd} 48614.3p {vdd} 48654.3p 0 49447.6p 0
+ 49487.6p {vdd} 50281.0p {vdd} 50321.0p 0 51114.3p 0 51154.3p {vdd} 51947.7p {vdd}
+ 51987.7p 0 52781.0p 0 52821.0p {vdd} 53614.4p {vdd} 53654.4p 0 54447.7p 0
+ 54487.7p {vdd} 55281.1p {vdd} 55321.1p 0 56114.4p 0 56154.4p {vdd} 56947.8p {vdd}
+ 56987.8p 0 57781.1p 0 57821.1p {vdd} 58614.5p {vdd} 58654.5p 0 59447.8p 0
+ 59487.8p {vdd} 60281.2p {vdd} 60321.2p 0 61114.5p 0 61154.5p {vdd} 61947.9p {vdd}
+ 61987.9p 0 62781.2p 0 62821.2p {vdd} 63614.6p {vdd} 63654.6p 0 64447.9p 0
+ 64487.9p {vdd} 65281.3p {vdd} 65321.3p 0 66114.6p 0 66154.6p {vdd} 66948.0p {vdd}
+ 66988.0p 0 67781.3p 0 67821.3p {vdd} 68614.7p {vdd} 68654.7p 0 69448.0p 0
+ 69488.0p {vdd} 70281.4p {vdd} 70321.4p 0 71114.7p 0 71154.7p {vdd} 71948.1p {vdd}
+ 71988.1p 0 72781.4p 0 72821.4p {vdd} 73614.8p {vdd} 73654.8p 0 74448.1p 0
+ 74488.1p {vdd} 75281.5p {vdd} 75321.5p 0 76114.8p 0 76154.8p {vdd} 76948.2p {vdd}
+ 76988.2p 0 77781.5p 0 77821.5p {vdd} 78614.9p {vdd} 78654.9p 0 79448.2p 0
+ 79488.2p {vdd} 80281.6p {vdd} 80321.6p 0 81114.9p 0 81154.9p {vdd} 81948.3p {vdd}
+ 81988.3p 0 82781.6p 0 82821.6p {vdd} 83615.0p {vdd} 83655.0p 0 84448.3p 0
+ 84488.3p {vdd} 85281.7p {vdd} 85321.7p 0 86115.0p 0 86155.0p {vdd} 86948.4p {vdd}
+ 86988.4p 0 87781.7p 0 87821.7p {vdd} 88615.1p {vdd} 88655.1p 0 89448.4p 0
+ 89488.4p {vdd} 90281.8p {vdd} 90321.8p 0 91115.1p 0 91155.1p {vdd} 91948.5p {vdd}
+ 91988.5p 0 92781.8p 0 92821.8p {vdd} 93615.2p {vdd} 93655.2p 0 94448.5p 0
+ 94488.5p {vdd} 95281.9p {vdd} 95321.9p 0 96115.2p 0 96155.2p {vdd} 96948.6p {vdd}
+ 96988.6p 0 97781.9p 0 97821.9p {vdd} 98615.3p {vdd} 98655.3p 0 99448.6p 0
+ 99488.6p {vdd} 100282.0p {vdd} 100322.0p 0 101115.3p 0 101155.3p {vdd} 101948.7p {vdd}
+ 101988.7p 0 102782.0p 0 102822.0p {vdd} 103615.4p {vdd} 103655.4p 0 104448.7p 0
+ 104488.7p {vdd} 105282.1p {vdd} 105322.1p 0 106115.4p 0 106155.4p {vdd} 106948.8p {vdd}
+ 106988.8p 0 107782.1p 0 107822.1p {vdd} 108615.5p {vdd} 108655.5p 0 109448.8p 0
+ 109488.8p {vdd} 110282.2p {vdd} 110322.2p 0 111115.5p 0 111155.5p {vdd} 111948.9p {vdd}
+ 111988.9p 0 112782.2p 0 112822.2p {vdd} 113615.6p {vdd} 113655.6p 0 114448.9p 0
+ 114488.9p {vdd} 115282.3p {vdd} 115322.3p 0 116115.6p 0 116155.6p {vdd} 116949.0p {vdd}
+ 116989.0p 0 117782.3p 0 117822.3p {vdd} 118615.7p {vdd} 118655.7p 0 119449.0p 0
+ 119489.0p {vdd} 120282.4p {vdd} 120322.4p 0 121115.7p 0 121155.7p {vdd} 121949.1p {vdd}
+ 121989.1p 0 122782.4p 0 122822.4p {vdd} 123615.8p {vdd} 123655.8p 0 124449.1p 0
+ 124489.1p {vdd} 125282.5p {vdd} 125322.5p 0 126115.8p 0 126155.8p {vdd})
rck0b ck0b_source ck0b 50
vt4 t4_source 0 pwl(
+ 0.0p 0 1113.3p 0 1153.3p {vdd} 1946.7p {vdd} 1986.7p 0 2780.1p 0
+ 2820.1p {vdd} 3613.4p {vdd} 3653.4p 0 4446.8p 0 4486.8p {vdd} 5280.1p {vdd}
+ 5320.1p 0 6113.5p 0 6153.5p {vdd} 6946.8p {vdd} 6986.8p 0 7780.2p 0
+ 7820.2p {vdd} 8613.5p {vdd} 8653.5p 0 9446.9p 0 9486.9p {vdd} 10280.2p {vdd}
+ 10320.2p 0 11113.6p 0 11153.6p {vdd} 11946.9p {vdd} 11986.9p 0 12780.3p 0
+ 12820.3p {vdd} 13613.6p {vdd} 13653.6p 0 14447.0p 0 14487.0p {vdd} 15280.3p {vdd}
+ 15320.3p 0 16113.7p 0 16153.7p {vdd} 16947.0p {vdd} 16987.0p 0 17780.4p 0
+ 17820.4p {vdd} 18613.7p {vdd} 18653.7p 0 19447.1p 0 19487.1p {vdd} 20280.4p {vdd}
+ 20320.4p 0 21113.8p 0 21153.8p {vdd} 21947.1p {vdd} 21987.1p 0 22780.5p 0
+ 22820.5p {vdd} 23613.8p {vdd} 23653.8p 0 24447.2p 0 24487.2p {vdd} 25280.5p {vdd}
+ 25320.5p 0 26113.9p 0 26153.9p {vdd} 26947.2p {vdd} 26987.2p 0 27780.6p 0
+ 27820.6p {vdd} 28613.9p {vdd} 28653.9p 0 29447.3p 0 29487.3p {vdd} 30280.6p {vdd}
+ 30320.6p 0 31114.0p 0 31154.0p {vdd} 31947.3p {vdd} 31987.3p 0 32780.7p 0
+ 32820.7p {vdd} 33614.0p {vdd} 33654.0p 0 34447.4p 0 34487.4p {vdd} 35280.7p {vdd}
+ 35320.7p 0 36114.1p 0 36154.1p {vdd} 36947.4p {vdd} 36987.4p 0 37780.8p 0
+ 37820.8p {vdd} 38614.1p {vdd} 38654.1p 0 39447.4p 0 39487.4p {vdd} 40280.8p {vdd}
+ 40320.8p 0 41114.1p 0 41154.1p {vdd} 41947.5p {vdd} 41987.5p 0 42780.8p 0
+ 42820.8p {vdd} 43614.2p {vdd} 43654.2p 0 44447.5p 0 44487.5p {vdd} 45280.9p {vdd}
+ 45320.9p 0 46114.2p 0 46154.2p {vdd} 46947.6p {vdd} 46987.6p 0 47780.9p 0
+ 47820.9p {vdd} 48614.3p {vdd} 48654.3p 0 49447.6p 0 49487.6p {vdd} 50281.0p {vdd}
+ 50321.0p 0 51114.3p 0 51154.3p {vdd} 51947.7p {vdd} 51987.7p 0 52781.0p 0
+ 52821.0p {vdd} 53614.4p {vdd} 53654.4p 0 54447.7p 0 54487.7p {vdd} 55281.1p {vdd}
+ 55321.1p 0 56114.4p 0 56154.4p {vdd} 56947.8p {vdd} 56987.8p 0 57781.1p 0
+ 57821.1p {vdd} 58614.5p {vdd} 58654.5p 0 59447.8p 0 59487.8p {vdd} 60281.2p {vdd}
+ 60321.2p 0 61114.5p 0 61154.5p {vdd} 61947.9p {vdd} 61987.9p 0 62781.2p 0
+ 62821.2p {vdd} 63614.6p {vdd} 63654.6p 0 64447.9p 0 64487.9p {vdd} 65281.3p {vdd}
+ 65321.3p 0 66074.6p 0 66114.6p {vdd} 66908.0p {vdd} 66948.0p 0 67741.3p 0
+ 67781.3p {vdd} 68574.7p {vdd} 68614.7p 0 69408.0p 0 69448.0p {vdd} 70241.4p {vdd}
+ 70281.4p 0 71074.7p 0 71114.7p {vdd} 71908.1p {vdd} 71948.1p 0 72746.4p 0
+ 72786.4p {vdd} 73579.8p {vdd} 73619.8p 0 74413.1p 0 74453.1p {vdd} 75246.5p {vdd}
+ 75286.5p 0 76084.8p 0 76124.8p {vdd} 76918.2p {vdd} 76958.2p 0 77751.5p 0
+ 77791.5p {vdd} 78584.9p {vdd} 78624.9p 0 79423.2p 0 79463.2p {vdd} 80256.6p {vdd}
+ 80296.6p 0 81089.9p 0 81129.9p {vdd} 81923.3p {vdd} 81963.3p 0 82761.6p 0
+ 82801.6p {vdd} 83595.0p {vdd} 83635.0p 0 84428.3p 0 84468.3p {vdd} 85261.7p {vdd}
+ 85301.7p 0 86100.0p 0 86140.0p {vdd} 86933.4p {vdd} 86973.4p 0 87766.7p 0
+ 87806.7p {vdd} 88600.1p {vdd} 88640.1p 0 89438.4p 0 89478.4p {vdd} 90271.8p {vdd}
+ 90311.8p 0 91105.1p 0 91145.1p {vdd} 91938.5p {vdd} 91978.5p 0 92776.8p 0
+ 92816.8p {vdd} 93610.2p {vdd} 93650.2p 0 94443.5p 0 94483.5p {vdd} 95276.9p {vdd}
+ 95316.9p 0 96115.2p 0 96155.2p {vdd} 96948.6p {vdd} 96988.6p 0 97781.9p 0
+ 97821.9p {vdd} 98615.3p {vdd} 98655.3p 0 99453.6p 0 99493.6p {vdd} 100287.0p {vdd}
+ 100327.0p 0 101120.3p 0 101160.3p {vdd} 101953.7p {vdd} 101993.7p 0 102792.0p 0
+ 102832.0p {vdd} 103625.4p {vdd} 103665.4p 0 104458.7p 0 104498.7p {vdd} 105292.1p {vdd}
+ 105332.1p 0 106130.4p 0 106170.4p {vdd} 106963.8p {vdd} 107003.8p 0 107797.1p 0
+ 107837.1p {vdd} 108630.5p {vdd} 108670.5p 0 109468.8p 0 109508.8p {vdd} 110302.2p {vdd}
+ 110342.2p 0 111135.5p 0 111175.5p {vdd} 111968.9p {vdd} 112008.9p 0 112807.2p 0
+ 112847.2p {vdd} 113640.6p {vdd} 113680.6p 0 114473.9p 0 114513.9p {vdd} 115307.3p {vdd}
+ 115347.3p 0 116145.6p 0 116185.6p {vdd} 116979.0p {vdd} 117019.0p 0 117812.3p 0
+ 117852.3p {vdd} 118645.7p {vdd} 118685.7p 0 119484.0p 0 119524.0p {vdd} 120317.4p {vdd}
+ 120357.4p 0 121150.7p 0 121190.7p {vdd} 121984.1p {vdd} 122024.1p 0 122822.4p 0
+ 122862.4p {vdd} 123655.8p {vdd} 123695.8p 0 124489.1p 0 124529.1p {vdd} 125322.5p {vdd}
+ 125362.5p 0 126155.8p 0 126195.8p {vdd} 126989.2p {vdd} 127029.2p 0)
rt4 t4_source t4 50
vreq req_source 0 pwl(
+ 0.0p 0 2363.4p 0 2403.4p {vdd} 4030.1p {vdd} 4070.1p 0 5696.8p 0
+ 5736.8p {vdd} 7363.5p {vdd} 7403.5p 0 9030.2p 0 9070.2p {vdd} 10696.9p {vdd}
+ 10736.9p 0 12363.6p 0 12403.6p {vdd} 14030.3p {vdd} 14070.3p 0 15697.0p 0
+ 15737.0p {vdd} 17363.7p {vdd} 17403.7p 0 19030.4p 0 19070.4p {vdd} 20697.1p {vdd}
+ 20737.1p 0 22363.8p 0 22403.8p {vdd} 24030.5p {vdd} 24070.5p 0 25697.2p 0
+ 25737.2p {vdd} 27363.9p {vdd} 27403.9p 0 29030.6p 0 29070.6p {vdd} 30697.3p {vdd}
+ 30737.3p 0 32364.0p 0 32404.0p {vdd} 34030.7p {vdd} 34070.7p 0 35697.4p 0
+ 35737.4p {vdd} 37364.1p {vdd} 37404.1p 0 39030.8p 0 39070.8p {vdd} 40697.5p {vdd}
+ 40737.5p 0 42364.2p 0 42404.2p {vdd} 44030.9p {vdd} 44070.9p 0 45697.6p 0
+ 45737.6p {vdd} 47364.3p {vdd} 47404.3p 0 49031.0p 0 49071.0p {vdd} 50697.7p {vdd}
+ 50737.7p 0 52364.4p 0 52404.4p {vdd} 54031.1p {vdd} 54071.1p 0 55697.8p 0
+ 55737.8p {vdd} 57364.5p {vdd} 57404.5p 0 59031.2p 0 59071.2p {vdd} 60697.9p {vdd}
+ 60737.9p 0 62364.6p 0 62404.6p {vdd} 64031.3p {vdd} 64071.3p 0 65698.0p 0
+ 65738.0p {vdd} 67364.7p {vdd} 67404.7p 0 69031.4p 0 69071.4p {vdd} 70698.1p {vdd}
+ 70738.1p 0 72364.8p 0 72404.8p {vdd} 74031.5p {vdd} 74071.5p 0 75698.2p 0
+ 75738.2p {vdd} 77364.9p {vdd} 77404.9p 0 79031.6p 0 79071.6p {vdd} 80698.3p {vdd}
+ 80738.3p 0 82365.0p 0 82405.0p {vdd} 84031.7p {vdd} 84071.7p 0 85698.4p 0
+ 85738.4p {vdd} 87365.1p {vdd} 87405.1p 0 89031.8p 0 89071.8p {vdd} 90698.5p {vdd}
+ 90738.5p 0 92365.2p 0 92405.2p {vdd} 94031.9p {vdd} 94071.9p 0 95698.6p 0
+ 95738.6p {vdd} 97365.3p {vdd} 97405.3p 0 99032.0p 0 99072.0p {vdd} 100698.7p {vdd}
+ 100738.7p 0 102365.4p 0 102405.4p {vdd} 104032.1p {vdd} 104072.1p 0 105698.8p 0
+ 105738.8p {vdd} 107365.5p {vdd} 107405.5p 0 109032.2p 0 109072.2p {vdd} 110698.9p {vdd}
+ 110738.9p 0 112365.6p 0 112405.6p {vdd} 114032.3p {vdd} 114072.3p 0 115699.0p 0
+ 115739.0p {vdd} 117365.7p {vdd} 117405.7p 0 119032.4p 0 119072.4p {vdd} 120699.1p {vdd}
+ 120739.1p 0 122365.8p 0 122405.8p {vdd} 124032.5p {vdd} 124072.5p 0)
rreq req_source req 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50

* mode select and toff bypass from the logic
vs0 s0_source 0 pwl(
+ 0.0p {vdd} 2446.7p {vdd} 2486.7p {vdd} 65781.3p {vdd} 65821.3p 0)
rs0 s0_source s0 50
vs1 s1_source 0 pwl(
+ 0.0p {vdd} 2446.7p {vdd} 2486.7p {vdd} 65781.3p {vdd} 65821.3p 0)
rs1 s1_source s1 50
vs2 s2_source 0 pwl(
+ 0.0p {vdd} 2446.7p {vdd} 2486.7p {vdd} 65781.3p {vdd} 65821.3p 0)
rs2 s2_source s2 50
vbypass bypass_source 0 pwl(
+ 0.0p 0 2446.7p 0 2486.7p 0)
rbypass bypass_source bypass 50
vrst rst 0 pwl(0 {vdd} 600p {vdd} 640p 0)

xmux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vdd 0 tap_mux
cstart start 0 2f $ wire estimate, mux to enable generator
cstop stop 0 2f $ wire estimate, mux to enable generator
xenable start stop req rst bypass en enb sample sign vdd 0 enable_gen
cen en 0 10f $ wire estimate, ring enable route
cenb enb 0 10f $ wire estimate, ring enable route
xtdc en enb rst sample rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd 0 tdc

* logic inputs on every readout output and the sign, a min-size gate and its wire
clogicq0 q0 0 2f
clogicq1 q1 0 2f
clogicq2 q2 0 2f
clogicq3 q3 0 2f
clogicq4 q4 0 2f
clogicq5 q5 0 2f
clogicq6 q6 0 2f
clogicq7 q7 0 2f
clogicq8 q8 0 2f
clogicq9 q9 0 2f
clogicq10 q10 0 2f
clogicq11 q11 0 2f
clogicq12 q12 0 2f
clogicq13 q13 0 2f
clogicq14 q14 0 2f
clogicq15 q15 0 2f
clogicq16 q16 0 2f
clogicq17 q17 0 2f
clogicq18 q18 0 2f
clogicq19 q19 0 2f
clogicq20 q20 0 2f
clogicn0 n0 0 2f
clogicn1 n1 0 2f
clogicn2 n2 0 2f
clogicn3 n3 0 2f
clogicm0 m0 0 2f
clogicm1 m1 0 2f
clogicm2 m2 0 2f
clogicm3 m3 0 2f
clogicsign sign 0 2f

.control
* the supply comes up with every node at ground, as at power-up, and rst holds the blocks
tran 2p 126969p 0 50p uic
compose readtime values 6.5501e-09 9.8835e-09 1.3217e-08 1.6550e-08 1.9884e-08 2.3217e-08 2.6551e-08 2.9884e-08 3.3217e-08 3.6551e-08 3.9884e-08 4.3218e-08 4.6551e-08 4.9884e-08 5.3218e-08 5.6551e-08 5.9885e-08 6.3218e-08 6.6551e-08 6.9885e-08 7.3218e-08 7.6552e-08 7.9885e-08 8.3218e-08 8.6552e-08 8.9885e-08 9.3219e-08 9.6552e-08 9.9885e-08 1.0322e-07 1.0655e-07 1.0989e-07 1.1322e-07 1.1655e-07 1.1989e-07 1.2322e-07 1.2655e-07
compose readkind values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
compose readdt values (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (0) (-40) (-40) (-35) (-30) (-25) (-20) (-15) (-10) (-5) (0) (5) (10) (15) (20) (25) (30) (35) (40)
compose readperiod values 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7 1666.7
echo "time kind dt period q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 sign" > tdc_reads.txt
let i = 0
while i < length(readtime)
  let t = readtime[i]
  let k = readkind[i]
  let d = readdt[i]
  let p = readperiod[i]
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
  meas tran vsign find v(sign) at=$&t
  echo "$&t $&k $&d $&p $&vq0 $&vq1 $&vq2 $&vq3 $&vq4 $&vq5 $&vq6 $&vq7 $&vq8 $&vq9 $&vq10 $&vq11 $&vq12 $&vq13 $&vq14 $&vq15 $&vq16 $&vq17 $&vq18 $&vq19 $&vq20 $&vn0 $&vn1 $&vn2 $&vn3 $&vm0 $&vm1 $&vm2 $&vm3 $&vsign" >> tdc_reads.txt
  let i = i + 1
end
.endc

.end
