* zanchop channel: from reset with the calibration FSM in d_cosim, then a 40 Hz tone
* The tone runs from the start, through calibration (it is there in use, too).
.include cells/zanchop.sp
.include cells/calfsm.sp

.model calfsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

* supply, ramped from zero in 10 us: every transient here starts from rest
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the reference: 100 nA from a source with 100 MOhm of output resistance, brought up with the
* supply; an ideal current source would lift iref above vdd in the ramp, and its node stalled
* the transient at chopper edges
vref refsrc 0 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p

* chopper clock 2.048 kHz and FSM clock 32.768 kHz, 7.5 ns edges through 1 kOhm
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
* clock vclk: written by python3 -m zanchop.clocks
vclk clksrc 0 pwl(0 0 6.103515625e-05 0 6.1042606830596924e-05 {vdd} 0.00030517578125 {vdd}
+ 0.00030518323183059692 0 0.00054931640625 0 0.00054932385683059692 {vdd} 0.00079345703125 {vdd}
+ 0.00079346448183059692 0 0.00103759765625 0 0.0010376051068305969 {vdd} 0.00128173828125 {vdd}
+ 0.0012817457318305969 0 0.00152587890625 0 0.0015258863568305969 {vdd} 0.00177001953125 {vdd}
+ 0.0017700269818305969 0 0.00201416015625 0 0.0020141676068305969 {vdd} 0.00225830078125 {vdd}
+ 0.0022583082318305969 0 0.00250244140625 0 0.0025024488568305969 {vdd} 0.00274658203125 {vdd}
+ 0.0027465894818305969 0 0.00299072265625 0 0.0029907301068305969 {vdd} 0.00323486328125 {vdd}
+ 0.0032348707318305969 0 0.00347900390625 0 0.0034790113568305969 {vdd} 0.00372314453125 {vdd}
+ 0.0037231519818305969 0 0.00396728515625 0 0.0039672926068305969 {vdd} 0.00421142578125 {vdd}
+ 0.0042114332318305969 0 0.00445556640625 0 0.0044555738568305969 {vdd} 0.00469970703125 {vdd}
+ 0.0046997144818305969 0 0.00494384765625 0 0.0049438551068305969 {vdd} 0.00518798828125 {vdd}
+ 0.0051879957318305969 0 0.00543212890625 0 0.0054321363568305969 {vdd} 0.00567626953125 {vdd}
+ 0.0056762769818305969 0 0.00592041015625 0 0.0059204176068305969 {vdd} 0.00616455078125 {vdd}
+ 0.0061645582318305969 0 0.00640869140625 0 0.0064086988568305969 {vdd} 0.00665283203125 {vdd}
+ 0.0066528394818305969 0 0.00689697265625 0 0.0068969801068305969 {vdd} 0.00714111328125 {vdd}
+ 0.0071411207318305969 0 0.00738525390625 0 0.0073852613568305969 {vdd} 0.00762939453125 {vdd}
+ 0.0076294019818305969 0 0.00787353515625 0 0.0078735426068305969 {vdd} 0.00811767578125 {vdd}
+ 0.0081176832318305969 0 0.00836181640625 0 0.0083618238568305969 {vdd} 0.00860595703125 {vdd}
+ 0.0086059644818305969 0 0.00885009765625 0 0.0088501051068305969 {vdd} 0.00909423828125 {vdd}
+ 0.0090942457318305969 0 0.00933837890625 0 0.0093383863568305969 {vdd} 0.00958251953125 {vdd}
+ 0.0095825269818305969 0 0.00982666015625 0 0.0098266676068305969 {vdd} 0.01007080078125 {vdd}
+ 0.010070808231830597 0 0.01031494140625 0 0.010314948856830597 {vdd} 0.01055908203125 {vdd}
+ 0.010559089481830597 0 0.01080322265625 0 0.010803230106830597 {vdd} 0.01104736328125 {vdd}
+ 0.011047370731830597 0 0.01129150390625 0 0.011291511356830597 {vdd} 0.01153564453125 {vdd}
+ 0.011535651981830597 0 0.01177978515625 0 0.011779792606830597 {vdd} 0.01202392578125 {vdd}
+ 0.012023933231830597 0 0.01226806640625 0 0.012268073856830597 {vdd} 0.01251220703125 {vdd}
+ 0.012512214481830597 0 0.01275634765625 0 0.012756355106830597 {vdd} 0.01300048828125 {vdd}
+ 0.013000495731830597 0 0.01324462890625 0 0.013244636356830597 {vdd} 0.01348876953125 {vdd}
+ 0.013488776981830597 0 0.01373291015625 0 0.013732917606830597 {vdd} 0.01397705078125 {vdd}
+ 0.013977058231830597 0 0.01422119140625 0 0.014221198856830597 {vdd} 0.01446533203125 {vdd}
+ 0.014465339481830597 0 0.01470947265625 0 0.014709480106830597 {vdd} 0.01495361328125 {vdd}
+ 0.014953620731830597 0 0.01519775390625 0 0.015197761356830597 {vdd} 0.01544189453125 {vdd}
+ 0.015441901981830597 0 0.01568603515625 0 0.015686042606830597 {vdd} 0.01593017578125 {vdd}
+ 0.015930183231830597 0 0.01617431640625 0 0.016174323856830597 {vdd} 0.01641845703125 {vdd}
+ 0.016418464481830597 0 0.01666259765625 0 0.016662605106830597 {vdd} 0.01690673828125 {vdd}
+ 0.016906745731830597 0 0.01715087890625 0 0.017150886356830597 {vdd} 0.01739501953125 {vdd}
+ 0.017395026981830597 0 0.01763916015625 0 0.017639167606830597 {vdd} 0.01788330078125 {vdd}
+ 0.017883308231830597 0 0.01812744140625 0 0.018127448856830597 {vdd} 0.01837158203125 {vdd}
+ 0.018371589481830597 0 0.01861572265625 0 0.018615730106830597 {vdd} 0.01885986328125 {vdd}
+ 0.018859870731830597 0 0.01910400390625 0 0.019104011356830597 {vdd} 0.01934814453125 {vdd}
+ 0.019348151981830597 0 0.01959228515625 0 0.019592292606830597 {vdd} 0.01983642578125 {vdd}
+ 0.019836433231830597 0 0.02008056640625 0 0.020080573856830597 {vdd} 0.02032470703125 {vdd}
+ 0.020324714481830597 0 0.02056884765625 0 0.020568855106830597 {vdd} 0.02081298828125 {vdd}
+ 0.020812995731830597 0 0.02105712890625 0 0.021057136356830597 {vdd} 0.02130126953125 {vdd}
+ 0.021301276981830597 0 0.02154541015625 0 0.021545417606830597 {vdd} 0.02178955078125 {vdd}
+ 0.021789558231830597 0 0.02203369140625 0 0.022033698856830597 {vdd} 0.02227783203125 {vdd}
+ 0.022277839481830597 0 0.02252197265625 0 0.022521980106830597 {vdd} 0.02276611328125 {vdd}
+ 0.022766120731830597 0 0.02301025390625 0 0.023010261356830597 {vdd} 0.02325439453125 {vdd}
+ 0.023254401981830597 0 0.02349853515625 0 0.023498542606830597 {vdd} 0.02374267578125 {vdd}
+ 0.023742683231830597 0 0.02398681640625 0 0.023986823856830597 {vdd} 0.02423095703125 {vdd}
+ 0.024230964481830597 0 0.02447509765625 0 0.024475105106830597 {vdd} 0.02471923828125 {vdd}
+ 0.024719245731830597 0 0.02496337890625 0 0.024963386356830597 {vdd} 0.02520751953125 {vdd}
+ 0.025207526981830597 0 0.02545166015625 0 0.025451667606830597 {vdd} 0.02569580078125 {vdd}
+ 0.025695808231830597 0 0.02593994140625 0 0.025939948856830597 {vdd} 0.02618408203125 {vdd}
+ 0.026184089481830597 0 0.02642822265625 0 0.026428230106830597 {vdd} 0.02667236328125 {vdd}
+ 0.026672370731830597 0 0.02691650390625 0 0.026916511356830597 {vdd} 0.02716064453125 {vdd}
+ 0.027160651981830597 0 0.02740478515625 0 0.027404792606830597 {vdd} 0.02764892578125 {vdd}
+ 0.027648933231830597 0 0.02789306640625 0 0.027893073856830597 {vdd} 0.02813720703125 {vdd}
+ 0.028137214481830597 0 0.02838134765625 0 0.028381355106830597 {vdd} 0.02862548828125 {vdd}
+ 0.028625495731830597 0 0.02886962890625 0 0.028869636356830597 {vdd} 0.02911376953125 {vdd}
+ 0.029113776981830597 0)
* end of clock
rclk clksrc clkch 1k
* the host runs the 32.768 kHz clock for 98 cycles (3 ms), past the calibration's 56 (66 when its
* search ends at code 0); the FSM has gated it inside by then, and its edges at the input buffer had
* cost most of the run time
* clock v32k: written by python3 -m zanchop.clocks
v32k c32src 0 pwl(0 0 3.814697265625e-06 0 3.8221478462219238e-06 {vdd} 1.9073486328125e-05 {vdd}
+ 1.9080936908721924e-05 0 3.4332275390625e-05 0 3.4339725971221924e-05 {vdd}
+ 4.9591064453125e-05 {vdd} 4.9598515033721924e-05 0 6.4849853515625e-05 0
+ 6.4857304096221924e-05 {vdd} 8.0108642578125e-05 {vdd} 8.0116093158721924e-05 0
+ 9.5367431640625e-05 0 9.5374882221221924e-05 {vdd} 0.000110626220703125 {vdd}
+ 0.00011063367128372192 0 0.000125885009765625 0 0.00012589246034622192 {vdd}
+ 0.000141143798828125 {vdd} 0.00014115124940872192 0 0.000156402587890625 0
+ 0.00015641003847122192 {vdd} 0.000171661376953125 {vdd} 0.00017166882753372192 0
+ 0.000186920166015625 0 0.00018692761659622192 {vdd} 0.000202178955078125 {vdd}
+ 0.00020218640565872192 0 0.000217437744140625 0 0.00021744519472122192 {vdd}
+ 0.000232696533203125 {vdd} 0.00023270398378372192 0 0.000247955322265625 0
+ 0.00024796277284622192 {vdd} 0.000263214111328125 {vdd} 0.00026322156190872192 0
+ 0.000278472900390625 0 0.00027848035097122192 {vdd} 0.000293731689453125 {vdd}
+ 0.00029373914003372192 0 0.000308990478515625 0 0.00030899792909622192 {vdd}
+ 0.000324249267578125 {vdd} 0.00032425671815872192 0 0.000339508056640625 0
+ 0.00033951550722122192 {vdd} 0.000354766845703125 {vdd} 0.00035477429628372192 0
+ 0.000370025634765625 0 0.00037003308534622192 {vdd} 0.000385284423828125 {vdd}
+ 0.00038529187440872192 0 0.000400543212890625 0 0.00040055066347122192 {vdd}
+ 0.000415802001953125 {vdd} 0.00041580945253372192 0 0.000431060791015625 0
+ 0.00043106824159622192 {vdd} 0.000446319580078125 {vdd} 0.00044632703065872192 0
+ 0.000461578369140625 0 0.00046158581972122192 {vdd} 0.000476837158203125 {vdd}
+ 0.00047684460878372192 0 0.000492095947265625 0 0.00049210339784622192 {vdd}
+ 0.000507354736328125 {vdd} 0.00050736218690872192 0 0.000522613525390625 0
+ 0.00052262097597122192 {vdd} 0.000537872314453125 {vdd} 0.00053787976503372192 0
+ 0.000553131103515625 0 0.00055313855409622192 {vdd} 0.000568389892578125 {vdd}
+ 0.00056839734315872192 0 0.000583648681640625 0 0.00058365613222122192 {vdd}
+ 0.000598907470703125 {vdd} 0.00059891492128372192 0 0.000614166259765625 0
+ 0.00061417371034622192 {vdd} 0.000629425048828125 {vdd} 0.00062943249940872192 0
+ 0.000644683837890625 0 0.00064469128847122192 {vdd} 0.000659942626953125 {vdd}
+ 0.00065995007753372192 0 0.000675201416015625 0 0.00067520886659622192 {vdd}
+ 0.000690460205078125 {vdd} 0.00069046765565872192 0 0.000705718994140625 0
+ 0.00070572644472122192 {vdd} 0.000720977783203125 {vdd} 0.00072098523378372192 0
+ 0.000736236572265625 0 0.00073624402284622192 {vdd} 0.000751495361328125 {vdd}
+ 0.00075150281190872192 0 0.000766754150390625 0 0.00076676160097122192 {vdd}
+ 0.000782012939453125 {vdd} 0.00078202039003372192 0 0.000797271728515625 0
+ 0.00079727917909622192 {vdd} 0.000812530517578125 {vdd} 0.00081253796815872192 0
+ 0.000827789306640625 0 0.00082779675722122192 {vdd} 0.000843048095703125 {vdd}
+ 0.00084305554628372192 0 0.000858306884765625 0 0.00085831433534622192 {vdd}
+ 0.000873565673828125 {vdd} 0.00087357312440872192 0 0.000888824462890625 0
+ 0.00088883191347122192 {vdd} 0.000904083251953125 {vdd} 0.00090409070253372192 0
+ 0.000919342041015625 0 0.00091934949159622192 {vdd} 0.000934600830078125 {vdd}
+ 0.00093460828065872192 0 0.000949859619140625 0 0.00094986706972122192 {vdd}
+ 0.000965118408203125 {vdd} 0.00096512585878372192 0 0.000980377197265625 0
+ 0.00098038464784622192 {vdd} 0.000995635986328125 {vdd} 0.00099564343690872192 0
+ 0.001010894775390625 0 0.0010109022259712219 {vdd} 0.001026153564453125 {vdd}
+ 0.0010261610150337219 0 0.001041412353515625 0 0.0010414198040962219 {vdd}
+ 0.001056671142578125 {vdd} 0.0010566785931587219 0 0.001071929931640625 0
+ 0.0010719373822212219 {vdd} 0.001087188720703125 {vdd} 0.0010871961712837219 0
+ 0.001102447509765625 0 0.0011024549603462219 {vdd} 0.001117706298828125 {vdd}
+ 0.0011177137494087219 0 0.001132965087890625 0 0.0011329725384712219 {vdd}
+ 0.001148223876953125 {vdd} 0.0011482313275337219 0 0.001163482666015625 0
+ 0.0011634901165962219 {vdd} 0.001178741455078125 {vdd} 0.0011787489056587219 0
+ 0.001194000244140625 0 0.0011940076947212219 {vdd} 0.001209259033203125 {vdd}
+ 0.0012092664837837219 0 0.001224517822265625 0 0.0012245252728462219 {vdd}
+ 0.001239776611328125 {vdd} 0.0012397840619087219 0 0.001255035400390625 0
+ 0.0012550428509712219 {vdd} 0.001270294189453125 {vdd} 0.0012703016400337219 0
+ 0.001285552978515625 0 0.0012855604290962219 {vdd} 0.001300811767578125 {vdd}
+ 0.0013008192181587219 0 0.001316070556640625 0 0.0013160780072212219 {vdd}
+ 0.001331329345703125 {vdd} 0.0013313367962837219 0 0.001346588134765625 0
+ 0.0013465955853462219 {vdd} 0.001361846923828125 {vdd} 0.0013618543744087219 0
+ 0.001377105712890625 0 0.0013771131634712219 {vdd} 0.001392364501953125 {vdd}
+ 0.0013923719525337219 0 0.001407623291015625 0 0.0014076307415962219 {vdd}
+ 0.001422882080078125 {vdd} 0.0014228895306587219 0 0.001438140869140625 0
+ 0.0014381483197212219 {vdd} 0.001453399658203125 {vdd} 0.0014534071087837219 0
+ 0.001468658447265625 0 0.0014686658978462219 {vdd} 0.001483917236328125 {vdd}
+ 0.0014839246869087219 0 0.001499176025390625 0 0.0014991834759712219 {vdd}
+ 0.001514434814453125 {vdd} 0.0015144422650337219 0 0.001529693603515625 0
+ 0.0015297010540962219 {vdd} 0.001544952392578125 {vdd} 0.0015449598431587219 0
+ 0.001560211181640625 0 0.0015602186322212219 {vdd} 0.001575469970703125 {vdd}
+ 0.0015754774212837219 0 0.001590728759765625 0 0.0015907362103462219 {vdd}
+ 0.001605987548828125 {vdd} 0.0016059949994087219 0 0.001621246337890625 0
+ 0.0016212537884712219 {vdd} 0.001636505126953125 {vdd} 0.0016365125775337219 0
+ 0.001651763916015625 0 0.0016517713665962219 {vdd} 0.001667022705078125 {vdd}
+ 0.0016670301556587219 0 0.001682281494140625 0 0.0016822889447212219 {vdd}
+ 0.001697540283203125 {vdd} 0.0016975477337837219 0 0.001712799072265625 0
+ 0.0017128065228462219 {vdd} 0.001728057861328125 {vdd} 0.0017280653119087219 0
+ 0.001743316650390625 0 0.0017433241009712219 {vdd} 0.001758575439453125 {vdd}
+ 0.0017585828900337219 0 0.001773834228515625 0 0.0017738416790962219 {vdd}
+ 0.001789093017578125 {vdd} 0.0017891004681587219 0 0.001804351806640625 0
+ 0.0018043592572212219 {vdd} 0.001819610595703125 {vdd} 0.0018196180462837219 0
+ 0.001834869384765625 0 0.0018348768353462219 {vdd} 0.001850128173828125 {vdd}
+ 0.0018501356244087219 0 0.001865386962890625 0 0.0018653944134712219 {vdd}
+ 0.001880645751953125 {vdd} 0.0018806532025337219 0 0.001895904541015625 0
+ 0.0018959119915962219 {vdd} 0.001911163330078125 {vdd} 0.0019111707806587219 0
+ 0.001926422119140625 0 0.0019264295697212219 {vdd} 0.001941680908203125 {vdd}
+ 0.0019416883587837219 0 0.001956939697265625 0 0.0019569471478462219 {vdd}
+ 0.001972198486328125 {vdd} 0.0019722059369087219 0 0.001987457275390625 0
+ 0.0019874647259712219 {vdd} 0.002002716064453125 {vdd} 0.0020027235150337219 0
+ 0.002017974853515625 0 0.0020179823040962219 {vdd} 0.002033233642578125 {vdd}
+ 0.0020332410931587219 0 0.002048492431640625 0 0.0020484998822212219 {vdd}
+ 0.002063751220703125 {vdd} 0.0020637586712837219 0 0.002079010009765625 0
+ 0.0020790174603462219 {vdd} 0.002094268798828125 {vdd} 0.0020942762494087219 0
+ 0.002109527587890625 0 0.0021095350384712219 {vdd} 0.002124786376953125 {vdd}
+ 0.0021247938275337219 0 0.002140045166015625 0 0.0021400526165962219 {vdd}
+ 0.002155303955078125 {vdd} 0.0021553114056587219 0 0.002170562744140625 0
+ 0.0021705701947212219 {vdd} 0.002185821533203125 {vdd} 0.0021858289837837219 0
+ 0.002201080322265625 0 0.0022010877728462219 {vdd} 0.002216339111328125 {vdd}
+ 0.0022163465619087219 0 0.002231597900390625 0 0.0022316053509712219 {vdd}
+ 0.002246856689453125 {vdd} 0.0022468641400337219 0 0.002262115478515625 0
+ 0.0022621229290962219 {vdd} 0.002277374267578125 {vdd} 0.0022773817181587219 0
+ 0.002292633056640625 0 0.0022926405072212219 {vdd} 0.002307891845703125 {vdd}
+ 0.0023078992962837219 0 0.002323150634765625 0 0.0023231580853462219 {vdd}
+ 0.002338409423828125 {vdd} 0.0023384168744087219 0 0.002353668212890625 0
+ 0.0023536756634712219 {vdd} 0.002368927001953125 {vdd} 0.0023689344525337219 0
+ 0.002384185791015625 0 0.0023841932415962219 {vdd} 0.002399444580078125 {vdd}
+ 0.0023994520306587219 0 0.002414703369140625 0 0.0024147108197212219 {vdd}
+ 0.002429962158203125 {vdd} 0.0024299696087837219 0 0.002445220947265625 0
+ 0.0024452283978462219 {vdd} 0.002460479736328125 {vdd} 0.0024604871869087219 0
+ 0.002475738525390625 0 0.0024757459759712219 {vdd} 0.002490997314453125 {vdd}
+ 0.0024910047650337219 0 0.002506256103515625 0 0.0025062635540962219 {vdd}
+ 0.002521514892578125 {vdd} 0.0025215223431587219 0 0.002536773681640625 0
+ 0.0025367811322212219 {vdd} 0.002552032470703125 {vdd} 0.0025520399212837219 0
+ 0.002567291259765625 0 0.0025672987103462219 {vdd} 0.002582550048828125 {vdd}
+ 0.0025825574994087219 0 0.002597808837890625 0 0.0025978162884712219 {vdd}
+ 0.002613067626953125 {vdd} 0.0026130750775337219 0 0.002628326416015625 0
+ 0.0026283338665962219 {vdd} 0.002643585205078125 {vdd} 0.0026435926556587219 0
+ 0.002658843994140625 0 0.0026588514447212219 {vdd} 0.002674102783203125 {vdd}
+ 0.0026741102337837219 0 0.002689361572265625 0 0.0026893690228462219 {vdd}
+ 0.002704620361328125 {vdd} 0.0027046278119087219 0 0.002719879150390625 0
+ 0.0027198866009712219 {vdd} 0.002735137939453125 {vdd} 0.0027351453900337219 0
+ 0.002750396728515625 0 0.0027504041790962219 {vdd} 0.002765655517578125 {vdd}
+ 0.0027656629681587219 0 0.002780914306640625 0 0.0027809217572212219 {vdd}
+ 0.002796173095703125 {vdd} 0.0027961805462837219 0 0.002811431884765625 0
+ 0.0028114393353462219 {vdd} 0.002826690673828125 {vdd} 0.0028266981244087219 0
+ 0.002841949462890625 0 0.0028419569134712219 {vdd} 0.002857208251953125 {vdd}
+ 0.0028572157025337219 0 0.002872467041015625 0 0.0028724744915962219 {vdd}
+ 0.002887725830078125 {vdd} 0.0028877332806587219 0 0.002902984619140625 0
+ 0.0029029920697212219 {vdd} 0.002918243408203125 {vdd} 0.0029182508587837219 0
+ 0.002933502197265625 0 0.0029335096478462219 {vdd} 0.002948760986328125 {vdd}
+ 0.0029487684369087219 0 0.002964019775390625 0 0.0029640272259712219 {vdd}
+ 0.002979278564453125 {vdd} 0.0029792860150337219 0)
* end of clock
r32k c32src clk32k 1k

* reset released at 40 us
vrst rstsrc 0 pwl(0 0 40u 0 40.01u {vdd})
rrst rstsrc rst_n 1k

* electrodes: 1 mVpp differential at 40 Hz, 10 kOhm each, body to vcm
rbody vcm body 10k
vsigp sigp body sin(0 0.25m 40 0)
vsign sign body sin(0 -0.25m 40 0)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xfsm rst_n clk32k cmp cal orst chop_en strobe t4 t3 t2 t1 t0 done range vdd 0 calfsm

* loads on the flags
xdoneload doneb done vdd 0 sg13g2_buf_1
xrangeload rangeb range vdd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(outp) v(outn) v(done) v(range) v(t4) v(t3) v(t2) v(t1) v(t0) v(cal) v(strobe) v(cmp) v(rst_n)
tran 2u 29m 0 5u uic
write channel.raw v(inp) v(inn) v(outp) v(outn) v(done) v(range) v(t4) v(t3) v(t2) v(t1) v(t0) v(cal) v(strobe) v(cmp) v(rst_n)
.endc
.end
