* zanchop gain at 40 Hz
.include cells/zanchop.sp
* every leaf's schematic: signoff replaces those it lists, drawn or not, and keeps the rest
.include cells/core.sp
.include cells/bias.sp
.include cells/trimdac.sp
.include cells/pseudores.sp
.include cells/chopper.sp
.include cells/calsw.sp
.include cells/clkgen.sp
.include cells/comparator.sp
.include cells/servo.sp

* supply, ramped from zero in 10 us: every transient here starts from rest, not from an operating point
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

* chopper clock, 7.5 ns edges through 1 kOhm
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
+ 0.029113776981830597 0 0.02935791015625 0 0.029357917606830597 {vdd} 0.02960205078125 {vdd}
+ 0.029602058231830597 0 0.02984619140625 0 0.029846198856830597 {vdd} 0.03009033203125 {vdd}
+ 0.030090339481830597 0 0.03033447265625 0 0.030334480106830597 {vdd} 0.03057861328125 {vdd}
+ 0.030578620731830597 0 0.03082275390625 0 0.030822761356830597 {vdd} 0.03106689453125 {vdd}
+ 0.031066901981830597 0 0.03131103515625 0 0.031311042606830597 {vdd} 0.03155517578125 {vdd}
+ 0.031555183231830597 0 0.03179931640625 0 0.031799323856830597 {vdd} 0.03204345703125 {vdd}
+ 0.032043464481830597 0 0.03228759765625 0 0.032287605106830597 {vdd} 0.03253173828125 {vdd}
+ 0.032531745731830597 0 0.03277587890625 0 0.032775886356830597 {vdd} 0.03302001953125 {vdd}
+ 0.033020026981830597 0 0.03326416015625 0 0.033264167606830597 {vdd} 0.03350830078125 {vdd}
+ 0.033508308231830597 0 0.03375244140625 0 0.033752448856830597 {vdd} 0.03399658203125 {vdd}
+ 0.033996589481830597 0 0.03424072265625 0 0.034240730106830597 {vdd} 0.03448486328125 {vdd}
+ 0.034484870731830597 0 0.03472900390625 0 0.034729011356830597 {vdd} 0.03497314453125 {vdd}
+ 0.034973151981830597 0 0.03521728515625 0 0.035217292606830597 {vdd} 0.03546142578125 {vdd}
+ 0.035461433231830597 0 0.03570556640625 0 0.035705573856830597 {vdd} 0.03594970703125 {vdd}
+ 0.035949714481830597 0 0.03619384765625 0 0.036193855106830597 {vdd} 0.03643798828125 {vdd}
+ 0.036437995731830597 0 0.03668212890625 0 0.036682136356830597 {vdd} 0.03692626953125 {vdd}
+ 0.036926276981830597 0 0.03717041015625 0 0.037170417606830597 {vdd} 0.03741455078125 {vdd}
+ 0.037414558231830597 0 0.03765869140625 0 0.037658698856830597 {vdd} 0.03790283203125 {vdd}
+ 0.037902839481830597 0 0.03814697265625 0 0.038146980106830597 {vdd} 0.03839111328125 {vdd}
+ 0.038391120731830597 0 0.03863525390625 0 0.038635261356830597 {vdd} 0.03887939453125 {vdd}
+ 0.038879401981830597 0 0.03912353515625 0 0.039123542606830597 {vdd} 0.03936767578125 {vdd}
+ 0.039367683231830597 0 0.03961181640625 0 0.039611823856830597 {vdd} 0.03985595703125 {vdd}
+ 0.039855964481830597 0 0.04010009765625 0 0.040100105106830597 {vdd} 0.04034423828125 {vdd}
+ 0.040344245731830597 0 0.04058837890625 0 0.040588386356830597 {vdd} 0.04083251953125 {vdd}
+ 0.040832526981830597 0 0.04107666015625 0 0.041076667606830597 {vdd} 0.04132080078125 {vdd}
+ 0.041320808231830597 0 0.04156494140625 0 0.041564948856830597 {vdd} 0.04180908203125 {vdd}
+ 0.041809089481830597 0 0.04205322265625 0 0.042053230106830597 {vdd} 0.04229736328125 {vdd}
+ 0.042297370731830597 0 0.04254150390625 0 0.042541511356830597 {vdd} 0.04278564453125 {vdd}
+ 0.042785651981830597 0 0.04302978515625 0 0.043029792606830597 {vdd} 0.04327392578125 {vdd}
+ 0.043273933231830597 0 0.04351806640625 0 0.043518073856830597 {vdd} 0.04376220703125 {vdd}
+ 0.043762214481830597 0 0.04400634765625 0 0.044006355106830597 {vdd} 0.04425048828125 {vdd}
+ 0.044250495731830597 0 0.04449462890625 0 0.044494636356830597 {vdd} 0.04473876953125 {vdd}
+ 0.044738776981830597 0 0.04498291015625 0 0.044982917606830597 {vdd} 0.04522705078125 {vdd}
+ 0.045227058231830597 0 0.04547119140625 0 0.045471198856830597 {vdd} 0.04571533203125 {vdd}
+ 0.045715339481830597 0 0.04595947265625 0 0.045959480106830597 {vdd} 0.04620361328125 {vdd}
+ 0.046203620731830597 0 0.04644775390625 0 0.046447761356830597 {vdd} 0.04669189453125 {vdd}
+ 0.046691901981830597 0 0.04693603515625 0 0.046936042606830597 {vdd} 0.04718017578125 {vdd}
+ 0.047180183231830597 0 0.04742431640625 0 0.047424323856830597 {vdd} 0.04766845703125 {vdd}
+ 0.047668464481830597 0 0.04791259765625 0 0.047912605106830597 {vdd} 0.04815673828125 {vdd}
+ 0.048156745731830597 0 0.04840087890625 0 0.048400886356830597 {vdd} 0.04864501953125 {vdd}
+ 0.048645026981830597 0 0.04888916015625 0 0.048889167606830597 {vdd} 0.04913330078125 {vdd}
+ 0.049133308231830597 0 0.04937744140625 0 0.049377448856830597 {vdd} 0.04962158203125 {vdd}
+ 0.049621589481830597 0 0.04986572265625 0 0.049865730106830597 {vdd} 0.05010986328125 {vdd}
+ 0.050109870731830597 0 0.05035400390625 0 0.050354011356830597 {vdd} 0.05059814453125 {vdd}
+ 0.050598151981830597 0 0.05084228515625 0 0.050842292606830597 {vdd} 0.05108642578125 {vdd}
+ 0.051086433231830597 0 0.05133056640625 0 0.051330573856830597 {vdd} 0.05157470703125 {vdd}
+ 0.051574714481830597 0 0.05181884765625 0 0.051818855106830597 {vdd} 0.05206298828125 {vdd}
+ 0.052062995731830597 0 0.05230712890625 0 0.052307136356830597 {vdd} 0.05255126953125 {vdd}
+ 0.052551276981830597 0 0.05279541015625 0 0.052795417606830597 {vdd} 0.05303955078125 {vdd}
+ 0.053039558231830597 0 0.05328369140625 0 0.053283698856830597 {vdd} 0.05352783203125 {vdd}
+ 0.053527839481830597 0 0.05377197265625 0 0.053771980106830597 {vdd} 0.05401611328125 {vdd}
+ 0.054016120731830597 0 0.05426025390625 0 0.054260261356830597 {vdd} 0.05450439453125 {vdd}
+ 0.054504401981830597 0 0.05474853515625 0 0.054748542606830597 {vdd} 0.05499267578125 {vdd}
+ 0.054992683231830597 0 0.05523681640625 0 0.055236823856830597 {vdd} 0.05548095703125 {vdd}
+ 0.055480964481830597 0 0.05572509765625 0 0.055725105106830597 {vdd} 0.05596923828125 {vdd}
+ 0.055969245731830597 0 0.05621337890625 0 0.056213386356830597 {vdd} 0.05645751953125 {vdd}
+ 0.056457526981830597 0 0.05670166015625 0 0.056701667606830597 {vdd} 0.05694580078125 {vdd}
+ 0.056945808231830597 0 0.05718994140625 0 0.057189948856830597 {vdd} 0.05743408203125 {vdd}
+ 0.057434089481830597 0 0.05767822265625 0 0.057678230106830597 {vdd} 0.05792236328125 {vdd}
+ 0.057922370731830597 0 0.05816650390625 0 0.058166511356830597 {vdd} 0.05841064453125 {vdd}
+ 0.058410651981830597 0 0.05865478515625 0 0.058654792606830597 {vdd} 0.05889892578125 {vdd}
+ 0.058898933231830597 0 0.05914306640625 0 0.059143073856830597 {vdd} 0.05938720703125 {vdd}
+ 0.059387214481830597 0 0.05963134765625 0 0.059631355106830597 {vdd} 0.05987548828125 {vdd}
+ 0.059875495731830597 0 0.06011962890625 0 0.060119636356830597 {vdd} 0.06036376953125 {vdd}
+ 0.060363776981830597 0 0.06060791015625 0 0.060607917606830597 {vdd} 0.06085205078125 {vdd}
+ 0.060852058231830597 0 0.06109619140625 0 0.061096198856830597 {vdd} 0.06134033203125 {vdd}
+ 0.061340339481830597 0 0.06158447265625 0 0.061584480106830597 {vdd} 0.06182861328125 {vdd}
+ 0.061828620731830597 0 0.06207275390625 0 0.062072761356830597 {vdd} 0.06231689453125 {vdd}
+ 0.062316901981830597 0 0.06256103515625 0 0.062561042606830597 {vdd} 0.06280517578125 {vdd}
+ 0.062805183231830597 0 0.06304931640625 0 0.063049323856830597 {vdd} 0.06329345703125 {vdd}
+ 0.063293464481830597 0 0.06353759765625 0 0.063537605106830597 {vdd} 0.06378173828125 {vdd}
+ 0.063781745731830597 0 0.06402587890625 0 0.064025886356830597 {vdd} 0.06427001953125 {vdd}
+ 0.064270026981830597 0 0.06451416015625 0 0.064514167606830597 {vdd} 0.06475830078125 {vdd}
+ 0.064758308231830597 0 0.06500244140625 0 0.065002448856830597 {vdd} 0.06524658203125 {vdd}
+ 0.065246589481830597 0 0.06549072265625 0 0.065490730106830597 {vdd} 0.06573486328125 {vdd}
+ 0.065734870731830597 0 0.06597900390625 0 0.065979011356830597 {vdd} 0.06622314453125 {vdd}
+ 0.066223151981830597 0 0.06646728515625 0 0.066467292606830597 {vdd} 0.06671142578125 {vdd}
+ 0.066711433231830597 0 0.06695556640625 0 0.066955573856830597 {vdd} 0.06719970703125 {vdd}
+ 0.067199714481830597 0 0.06744384765625 0 0.067443855106830597 {vdd} 0.06768798828125 {vdd}
+ 0.067687995731830597 0 0.06793212890625 0 0.067932136356830597 {vdd} 0.06817626953125 {vdd}
+ 0.068176276981830597 0 0.06842041015625 0 0.068420417606830597 {vdd} 0.06866455078125 {vdd}
+ 0.068664558231830597 0 0.06890869140625 0 0.068908698856830597 {vdd} 0.06915283203125 {vdd}
+ 0.069152839481830597 0 0.06939697265625 0 0.069396980106830597 {vdd} 0.06964111328125 {vdd}
+ 0.069641120731830597 0 0.06988525390625 0 0.069885261356830597 {vdd} 0.07012939453125 {vdd}
+ 0.070129401981830597 0 0.07037353515625 0 0.070373542606830597 {vdd} 0.07061767578125 {vdd}
+ 0.070617683231830597 0 0.07086181640625 0 0.070861823856830597 {vdd} 0.07110595703125 {vdd}
+ 0.071105964481830597 0 0.07135009765625 0 0.071350105106830597 {vdd} 0.07159423828125 {vdd}
+ 0.071594245731830597 0 0.07183837890625 0 0.071838386356830597 {vdd} 0.07208251953125 {vdd}
+ 0.072082526981830597 0 0.07232666015625 0 0.072326667606830597 {vdd} 0.07257080078125 {vdd}
+ 0.072570808231830597 0 0.07281494140625 0 0.072814948856830597 {vdd} 0.07305908203125 {vdd}
+ 0.073059089481830597 0 0.07330322265625 0 0.073303230106830597 {vdd} 0.07354736328125 {vdd}
+ 0.073547370731830597 0 0.07379150390625 0 0.073791511356830597 {vdd} 0.07403564453125 {vdd}
+ 0.074035651981830597 0 0.07427978515625 0 0.074279792606830597 {vdd} 0.07452392578125 {vdd}
+ 0.074523933231830597 0 0.07476806640625 0 0.074768073856830597 {vdd} 0.07501220703125 {vdd}
+ 0.075012214481830597 0 0.07525634765625 0 0.075256355106830597 {vdd} 0.07550048828125 {vdd}
+ 0.075500495731830597 0 0.07574462890625 0 0.075744636356830597 {vdd} 0.07598876953125 {vdd}
+ 0.075988776981830597 0 0.07623291015625 0 0.076232917606830597 {vdd} 0.07647705078125 {vdd}
+ 0.076477058231830597 0 0.07672119140625 0 0.076721198856830597 {vdd} 0.07696533203125 {vdd}
+ 0.076965339481830597 0 0.07720947265625 0 0.077209480106830597 {vdd} 0.07745361328125 {vdd}
+ 0.077453620731830597 0 0.07769775390625 0 0.077697761356830597 {vdd} 0.07794189453125 {vdd}
+ 0.077941901981830597 0 0.07818603515625 0 0.078186042606830597 {vdd} 0.07843017578125 {vdd}
+ 0.078430183231830597 0 0.07867431640625 0 0.078674323856830597 {vdd} 0.07891845703125 {vdd}
+ 0.078918464481830597 0 0.07916259765625 0 0.079162605106830597 {vdd} 0.07940673828125 {vdd}
+ 0.079406745731830597 0 0.07965087890625 0 0.079650886356830597 {vdd} 0.07989501953125 {vdd}
+ 0.079895026981830597 0 0.08013916015625 0 0.080139167606830597 {vdd} 0.08038330078125 {vdd}
+ 0.080383308231830597 0 0.08062744140625 0 0.080627448856830597 {vdd} 0.08087158203125 {vdd}
+ 0.080871589481830597 0 0.08111572265625 0 0.081115730106830597 {vdd} 0.08135986328125 {vdd}
+ 0.081359870731830597 0 0.08160400390625 0 0.081604011356830597 {vdd} 0.08184814453125 {vdd}
+ 0.081848151981830597 0 0.08209228515625 0 0.082092292606830597 {vdd} 0.08233642578125 {vdd}
+ 0.082336433231830597 0 0.08258056640625 0 0.082580573856830597 {vdd} 0.08282470703125 {vdd}
+ 0.082824714481830597 0 0.08306884765625 0 0.083068855106830597 {vdd} 0.08331298828125 {vdd}
+ 0.083312995731830597 0 0.08355712890625 0 0.083557136356830597 {vdd} 0.08380126953125 {vdd}
+ 0.083801276981830597 0 0.08404541015625 0 0.084045417606830597 {vdd} 0.08428955078125 {vdd}
+ 0.084289558231830597 0 0.08453369140625 0 0.084533698856830597 {vdd} 0.08477783203125 {vdd}
+ 0.084777839481830597 0 0.08502197265625 0 0.085021980106830597 {vdd} 0.08526611328125 {vdd}
+ 0.085266120731830597 0 0.08551025390625 0 0.085510261356830597 {vdd} 0.08575439453125 {vdd}
+ 0.085754401981830597 0 0.08599853515625 0 0.085998542606830597 {vdd} 0.08624267578125 {vdd}
+ 0.086242683231830597 0 0.08648681640625 0 0.086486823856830597 {vdd} 0.08673095703125 {vdd}
+ 0.086730964481830597 0 0.08697509765625 0 0.086975105106830597 {vdd} 0.08721923828125 {vdd}
+ 0.087219245731830597 0 0.08746337890625 0 0.087463386356830597 {vdd} 0.08770751953125 {vdd}
+ 0.087707526981830597 0 0.08795166015625 0 0.087951667606830597 {vdd} 0.08819580078125 {vdd}
+ 0.088195808231830597 0 0.08843994140625 0 0.088439948856830597 {vdd} 0.08868408203125 {vdd}
+ 0.088684089481830597 0 0.08892822265625 0 0.088928230106830597 {vdd} 0.08917236328125 {vdd}
+ 0.089172370731830597 0 0.08941650390625 0 0.089416511356830597 {vdd} 0.08966064453125 {vdd}
+ 0.089660651981830597 0 0.08990478515625 0 0.089904792606830597 {vdd} 0.09014892578125 {vdd}
+ 0.090148933231830597 0 0.09039306640625 0 0.090393073856830597 {vdd} 0.09063720703125 {vdd}
+ 0.090637214481830597 0 0.09088134765625 0 0.090881355106830597 {vdd} 0.09112548828125 {vdd}
+ 0.091125495731830597 0 0.09136962890625 0 0.091369636356830597 {vdd} 0.09161376953125 {vdd}
+ 0.091613776981830597 0 0.09185791015625 0 0.091857917606830597 {vdd} 0.09210205078125 {vdd}
+ 0.092102058231830597 0 0.09234619140625 0 0.092346198856830597 {vdd} 0.09259033203125 {vdd}
+ 0.092590339481830597 0 0.09283447265625 0 0.092834480106830597 {vdd} 0.09307861328125 {vdd}
+ 0.093078620731830597 0 0.09332275390625 0 0.093322761356830597 {vdd} 0.09356689453125 {vdd}
+ 0.093566901981830597 0 0.09381103515625 0 0.093811042606830597 {vdd} 0.09405517578125 {vdd}
+ 0.094055183231830597 0 0.09429931640625 0 0.094299323856830597 {vdd} 0.09454345703125 {vdd}
+ 0.094543464481830597 0 0.09478759765625 0 0.094787605106830597 {vdd} 0.09503173828125 {vdd}
+ 0.095031745731830597 0 0.09527587890625 0 0.095275886356830597 {vdd} 0.09552001953125 {vdd}
+ 0.095520026981830597 0 0.09576416015625 0 0.095764167606830597 {vdd} 0.09600830078125 {vdd}
+ 0.096008308231830597 0 0.09625244140625 0 0.096252448856830597 {vdd} 0.09649658203125 {vdd}
+ 0.096496589481830597 0 0.09674072265625 0 0.096740730106830597 {vdd} 0.09698486328125 {vdd}
+ 0.096984870731830597 0 0.09722900390625 0 0.097229011356830597 {vdd} 0.09747314453125 {vdd}
+ 0.097473151981830597 0 0.09771728515625 0 0.097717292606830597 {vdd} 0.09796142578125 {vdd}
+ 0.097961433231830597 0 0.09820556640625 0 0.098205573856830597 {vdd} 0.09844970703125 {vdd}
+ 0.098449714481830597 0 0.09869384765625 0 0.098693855106830597 {vdd} 0.09893798828125 {vdd}
+ 0.098937995731830597 0 0.09918212890625 0 0.099182136356830597 {vdd} 0.09942626953125 {vdd}
+ 0.099426276981830597 0 0.09967041015625 0 0.099670417606830597 {vdd} 0.09991455078125 {vdd}
+ 0.099914558231830597 0 0.10015869140625 0 0.1001586988568306 {vdd} 0.10040283203125 {vdd}
+ 0.1004028394818306 0 0.10064697265625 0 0.1006469801068306 {vdd} 0.10089111328125 {vdd}
+ 0.1008911207318306 0 0.10113525390625 0 0.1011352613568306 {vdd} 0.10137939453125 {vdd}
+ 0.1013794019818306 0 0.10162353515625 0 0.1016235426068306 {vdd} 0.10186767578125 {vdd}
+ 0.1018676832318306 0 0.10211181640625 0 0.1021118238568306 {vdd} 0.10235595703125 {vdd}
+ 0.1023559644818306 0 0.10260009765625 0 0.1026001051068306 {vdd} 0.10284423828125 {vdd}
+ 0.1028442457318306 0 0.10308837890625 0 0.1030883863568306 {vdd} 0.10333251953125 {vdd}
+ 0.1033325269818306 0 0.10357666015625 0 0.1035766676068306 {vdd} 0.10382080078125 {vdd}
+ 0.1038208082318306 0 0.10406494140625 0 0.1040649488568306 {vdd} 0.10430908203125 {vdd}
+ 0.1043090894818306 0 0.10455322265625 0 0.1045532301068306 {vdd} 0.10479736328125 {vdd}
+ 0.1047973707318306 0 0.10504150390625 0 0.1050415113568306 {vdd} 0.10528564453125 {vdd}
+ 0.1052856519818306 0 0.10552978515625 0 0.1055297926068306 {vdd} 0.10577392578125 {vdd}
+ 0.1057739332318306 0 0.10601806640625 0 0.1060180738568306 {vdd} 0.10626220703125 {vdd}
+ 0.1062622144818306 0 0.10650634765625 0 0.1065063551068306 {vdd} 0.10675048828125 {vdd}
+ 0.1067504957318306 0 0.10699462890625 0 0.1069946363568306 {vdd} 0.10723876953125 {vdd}
+ 0.1072387769818306 0 0.10748291015625 0 0.1074829176068306 {vdd} 0.10772705078125 {vdd}
+ 0.1077270582318306 0 0.10797119140625 0 0.1079711988568306 {vdd} 0.10821533203125 {vdd}
+ 0.1082153394818306 0 0.10845947265625 0 0.1084594801068306 {vdd} 0.10870361328125 {vdd}
+ 0.1087036207318306 0 0.10894775390625 0 0.1089477613568306 {vdd} 0.10919189453125 {vdd}
+ 0.1091919019818306 0 0.10943603515625 0 0.1094360426068306 {vdd} 0.10968017578125 {vdd}
+ 0.1096801832318306 0 0.10992431640625 0 0.1099243238568306 {vdd} 0.11016845703125 {vdd}
+ 0.1101684644818306 0 0.11041259765625 0 0.1104126051068306 {vdd} 0.11065673828125 {vdd}
+ 0.1106567457318306 0 0.11090087890625 0 0.1109008863568306 {vdd} 0.11114501953125 {vdd}
+ 0.1111450269818306 0 0.11138916015625 0 0.1113891676068306 {vdd} 0.11163330078125 {vdd}
+ 0.1116333082318306 0 0.11187744140625 0 0.1118774488568306 {vdd} 0.11212158203125 {vdd}
+ 0.1121215894818306 0 0.11236572265625 0 0.1123657301068306 {vdd} 0.11260986328125 {vdd}
+ 0.1126098707318306 0 0.11285400390625 0 0.1128540113568306 {vdd} 0.11309814453125 {vdd}
+ 0.1130981519818306 0 0.11334228515625 0 0.1133422926068306 {vdd} 0.11358642578125 {vdd}
+ 0.1135864332318306 0 0.11383056640625 0 0.1138305738568306 {vdd} 0.11407470703125 {vdd}
+ 0.1140747144818306 0 0.11431884765625 0 0.1143188551068306 {vdd} 0.11456298828125 {vdd}
+ 0.1145629957318306 0 0.11480712890625 0 0.1148071363568306 {vdd} 0.11505126953125 {vdd}
+ 0.1150512769818306 0 0.11529541015625 0 0.1152954176068306 {vdd} 0.11553955078125 {vdd}
+ 0.1155395582318306 0 0.11578369140625 0 0.1157836988568306 {vdd} 0.11602783203125 {vdd}
+ 0.1160278394818306 0 0.11627197265625 0 0.1162719801068306 {vdd} 0.11651611328125 {vdd}
+ 0.1165161207318306 0 0.11676025390625 0 0.1167602613568306 {vdd} 0.11700439453125 {vdd}
+ 0.1170044019818306 0 0.11724853515625 0 0.1172485426068306 {vdd} 0.11749267578125 {vdd}
+ 0.1174926832318306 0 0.11773681640625 0 0.1177368238568306 {vdd} 0.11798095703125 {vdd}
+ 0.1179809644818306 0 0.11822509765625 0 0.1182251051068306 {vdd} 0.11846923828125 {vdd}
+ 0.1184692457318306 0 0.11871337890625 0 0.1187133863568306 {vdd} 0.11895751953125 {vdd}
+ 0.1189575269818306 0 0.11920166015625 0 0.1192016676068306 {vdd} 0.11944580078125 {vdd}
+ 0.1194458082318306 0 0.11968994140625 0 0.1196899488568306 {vdd} 0.11993408203125 {vdd}
+ 0.1199340894818306 0 0.12017822265625 0 0.1201782301068306 {vdd} 0.12042236328125 {vdd}
+ 0.1204223707318306 0 0.12066650390625 0 0.1206665113568306 {vdd} 0.12091064453125 {vdd}
+ 0.1209106519818306 0 0.12115478515625 0 0.1211547926068306 {vdd} 0.12139892578125 {vdd}
+ 0.1213989332318306 0 0.12164306640625 0 0.1216430738568306 {vdd} 0.12188720703125 {vdd}
+ 0.1218872144818306 0 0.12213134765625 0 0.1221313551068306 {vdd} 0.12237548828125 {vdd}
+ 0.1223754957318306 0 0.12261962890625 0 0.1226196363568306 {vdd} 0.12286376953125 {vdd}
+ 0.1228637769818306 0 0.12310791015625 0 0.1231079176068306 {vdd} 0.12335205078125 {vdd}
+ 0.1233520582318306 0 0.12359619140625 0 0.1235961988568306 {vdd} 0.12384033203125 {vdd}
+ 0.1238403394818306 0 0.12408447265625 0 0.1240844801068306 {vdd} 0.12432861328125 {vdd}
+ 0.1243286207318306 0 0.12457275390625 0 0.1245727613568306 {vdd} 0.12481689453125 {vdd}
+ 0.1248169019818306 0 0.12506103515625 0 0.1250610426068306 {vdd} 0.12530517578125 {vdd}
+ 0.1253051832318306 0 0.12554931640625 0 0.1255493238568306 {vdd} 0.12579345703125 {vdd}
+ 0.1257934644818306 0 0.12603759765625 0 0.1260376051068306 {vdd} 0.12628173828125 {vdd}
+ 0.1262817457318306 0 0.12652587890625 0 0.1265258863568306 {vdd} 0.12677001953125 {vdd}
+ 0.1267700269818306 0 0.12701416015625 0 0.1270141676068306 {vdd} 0.12725830078125 {vdd}
+ 0.1272583082318306 0 0.12750244140625 0 0.1275024488568306 {vdd} 0.12774658203125 {vdd}
+ 0.1277465894818306 0 0.12799072265625 0 0.1279907301068306 {vdd} 0.12823486328125 {vdd}
+ 0.1282348707318306 0 0.12847900390625 0 0.1284790113568306 {vdd} 0.12872314453125 {vdd}
+ 0.1287231519818306 0 0.12896728515625 0 0.1289672926068306 {vdd} 0.12921142578125 {vdd}
+ 0.1292114332318306 0 0.12945556640625 0 0.1294555738568306 {vdd} 0.12969970703125 {vdd}
+ 0.1296997144818306 0 0.12994384765625 0 0.1299438551068306 {vdd} 0.13018798828125 {vdd}
+ 0.1301879957318306 0 0.13043212890625 0 0.1304321363568306 {vdd} 0.13067626953125 {vdd}
+ 0.1306762769818306 0 0.13092041015625 0 0.1309204176068306 {vdd} 0.13116455078125 {vdd}
+ 0.1311645582318306 0 0.13140869140625 0 0.1314086988568306 {vdd} 0.13165283203125 {vdd}
+ 0.1316528394818306 0 0.13189697265625 0 0.1318969801068306 {vdd} 0.13214111328125 {vdd}
+ 0.1321411207318306 0 0.13238525390625 0 0.1323852613568306 {vdd} 0.13262939453125 {vdd}
+ 0.1326294019818306 0 0.13287353515625 0 0.1328735426068306 {vdd} 0.13311767578125 {vdd}
+ 0.1331176832318306 0 0.13336181640625 0 0.1333618238568306 {vdd} 0.13360595703125 {vdd}
+ 0.1336059644818306 0 0.13385009765625 0 0.1338501051068306 {vdd} 0.13409423828125 {vdd}
+ 0.1340942457318306 0 0.13433837890625 0 0.1343383863568306 {vdd} 0.13458251953125 {vdd}
+ 0.1345825269818306 0 0.13482666015625 0 0.1348266676068306 {vdd} 0.13507080078125 {vdd}
+ 0.1350708082318306 0 0.13531494140625 0 0.1353149488568306 {vdd} 0.13555908203125 {vdd}
+ 0.1355590894818306 0 0.13580322265625 0 0.1358032301068306 {vdd} 0.13604736328125 {vdd}
+ 0.1360473707318306 0 0.13629150390625 0 0.1362915113568306 {vdd} 0.13653564453125 {vdd}
+ 0.1365356519818306 0 0.13677978515625 0 0.1367797926068306 {vdd} 0.13702392578125 {vdd}
+ 0.1370239332318306 0 0.13726806640625 0 0.1372680738568306 {vdd} 0.13751220703125 {vdd}
+ 0.1375122144818306 0 0.13775634765625 0 0.1377563551068306 {vdd} 0.13800048828125 {vdd}
+ 0.1380004957318306 0 0.13824462890625 0 0.1382446363568306 {vdd} 0.13848876953125 {vdd}
+ 0.1384887769818306 0 0.13873291015625 0 0.1387329176068306 {vdd} 0.13897705078125 {vdd}
+ 0.1389770582318306 0 0.13922119140625 0 0.1392211988568306 {vdd} 0.13946533203125 {vdd}
+ 0.1394653394818306 0 0.13970947265625 0 0.1397094801068306 {vdd} 0.13995361328125 {vdd}
+ 0.1399536207318306 0 0.14019775390625 0 0.1401977613568306 {vdd} 0.14044189453125 {vdd}
+ 0.1404419019818306 0 0.14068603515625 0 0.1406860426068306 {vdd} 0.14093017578125 {vdd}
+ 0.1409301832318306 0 0.14117431640625 0 0.1411743238568306 {vdd} 0.14141845703125 {vdd}
+ 0.1414184644818306 0 0.14166259765625 0 0.1416626051068306 {vdd} 0.14190673828125 {vdd}
+ 0.1419067457318306 0 0.14215087890625 0 0.1421508863568306 {vdd} 0.14239501953125 {vdd}
+ 0.1423950269818306 0 0.14263916015625 0 0.1426391676068306 {vdd} 0.14288330078125 {vdd}
+ 0.1428833082318306 0 0.14312744140625 0 0.1431274488568306 {vdd} 0.14337158203125 {vdd}
+ 0.1433715894818306 0 0.14361572265625 0 0.1436157301068306 {vdd} 0.14385986328125 {vdd}
+ 0.1438598707318306 0 0.14410400390625 0 0.1441040113568306 {vdd} 0.14434814453125 {vdd}
+ 0.1443481519818306 0 0.14459228515625 0 0.1445922926068306 {vdd} 0.14483642578125 {vdd}
+ 0.1448364332318306 0 0.14508056640625 0 0.1450805738568306 {vdd} 0.14532470703125 {vdd}
+ 0.1453247144818306 0 0.14556884765625 0 0.1455688551068306 {vdd} 0.14581298828125 {vdd}
+ 0.1458129957318306 0 0.14605712890625 0 0.1460571363568306 {vdd} 0.14630126953125 {vdd}
+ 0.1463012769818306 0 0.14654541015625 0 0.1465454176068306 {vdd} 0.14678955078125 {vdd}
+ 0.1467895582318306 0 0.14703369140625 0 0.1470336988568306 {vdd} 0.14727783203125 {vdd}
+ 0.1472778394818306 0 0.14752197265625 0 0.1475219801068306 {vdd} 0.14776611328125 {vdd}
+ 0.1477661207318306 0 0.14801025390625 0 0.1480102613568306 {vdd} 0.14825439453125 {vdd}
+ 0.1482544019818306 0 0.14849853515625 0 0.1484985426068306 {vdd} 0.14874267578125 {vdd}
+ 0.1487426832318306 0 0.14898681640625 0 0.1489868238568306 {vdd} 0.14923095703125 {vdd}
+ 0.1492309644818306 0 0.14947509765625 0 0.1494751051068306 {vdd} 0.14971923828125 {vdd}
+ 0.1497192457318306 0 0.14996337890625 0 0.1499633863568306 {vdd} 0.15020751953125 {vdd}
+ 0.1502075269818306 0 0.15045166015625 0 0.1504516676068306 {vdd} 0.15069580078125 {vdd}
+ 0.1506958082318306 0 0.15093994140625 0 0.1509399488568306 {vdd} 0.15118408203125 {vdd}
+ 0.1511840894818306 0 0.15142822265625 0 0.1514282301068306 {vdd} 0.15167236328125 {vdd}
+ 0.1516723707318306 0 0.15191650390625 0 0.1519165113568306 {vdd} 0.15216064453125 {vdd}
+ 0.1521606519818306 0 0.15240478515625 0 0.1524047926068306 {vdd} 0.15264892578125 {vdd}
+ 0.1526489332318306 0 0.15289306640625 0 0.1528930738568306 {vdd} 0.15313720703125 {vdd}
+ 0.1531372144818306 0 0.15338134765625 0 0.1533813551068306 {vdd} 0.15362548828125 {vdd}
+ 0.1536254957318306 0 0.15386962890625 0 0.1538696363568306 {vdd} 0.15411376953125 {vdd}
+ 0.1541137769818306 0 0.15435791015625 0 0.1543579176068306 {vdd} 0.15460205078125 {vdd}
+ 0.1546020582318306 0 0.15484619140625 0 0.1548461988568306 {vdd} 0.15509033203125 {vdd}
+ 0.1550903394818306 0 0.15533447265625 0 0.1553344801068306 {vdd} 0.15557861328125 {vdd}
+ 0.1555786207318306 0 0.15582275390625 0 0.1558227613568306 {vdd} 0.15606689453125 {vdd}
+ 0.1560669019818306 0 0.15631103515625 0 0.1563110426068306 {vdd} 0.15655517578125 {vdd}
+ 0.1565551832318306 0 0.15679931640625 0 0.1567993238568306 {vdd} 0.15704345703125 {vdd}
+ 0.1570434644818306 0 0.15728759765625 0 0.1572876051068306 {vdd} 0.15753173828125 {vdd}
+ 0.1575317457318306 0 0.15777587890625 0 0.1577758863568306 {vdd} 0.15802001953125 {vdd}
+ 0.1580200269818306 0 0.15826416015625 0 0.1582641676068306 {vdd} 0.15850830078125 {vdd}
+ 0.1585083082318306 0 0.15875244140625 0 0.1587524488568306 {vdd} 0.15899658203125 {vdd}
+ 0.1589965894818306 0 0.15924072265625 0 0.1592407301068306 {vdd} 0.15948486328125 {vdd}
+ 0.1594848707318306 0 0.15972900390625 0 0.1597290113568306 {vdd} 0.15997314453125 {vdd}
+ 0.1599731519818306 0 0.16021728515625 0 0.1602172926068306 {vdd} 0.16046142578125 {vdd}
+ 0.1604614332318306 0 0.16070556640625 0 0.1607055738568306 {vdd} 0.16094970703125 {vdd}
+ 0.1609497144818306 0 0.16119384765625 0 0.1611938551068306 {vdd} 0.16143798828125 {vdd}
+ 0.1614379957318306 0 0.16168212890625 0 0.1616821363568306 {vdd} 0.16192626953125 {vdd}
+ 0.1619262769818306 0 0.16217041015625 0 0.1621704176068306 {vdd} 0.16241455078125 {vdd}
+ 0.1624145582318306 0 0.16265869140625 0 0.1626586988568306 {vdd} 0.16290283203125 {vdd}
+ 0.1629028394818306 0 0.16314697265625 0 0.1631469801068306 {vdd} 0.16339111328125 {vdd}
+ 0.1633911207318306 0 0.16363525390625 0 0.1636352613568306 {vdd} 0.16387939453125 {vdd}
+ 0.1638794019818306 0 0.16412353515625 0 0.1641235426068306 {vdd} 0.16436767578125 {vdd}
+ 0.1643676832318306 0 0.16461181640625 0 0.1646118238568306 {vdd} 0.16485595703125 {vdd}
+ 0.1648559644818306 0 0.16510009765625 0 0.1651001051068306 {vdd} 0.16534423828125 {vdd}
+ 0.1653442457318306 0 0.16558837890625 0 0.1655883863568306 {vdd} 0.16583251953125 {vdd}
+ 0.1658325269818306 0 0.16607666015625 0 0.1660766676068306 {vdd} 0.16632080078125 {vdd}
+ 0.1663208082318306 0 0.16656494140625 0 0.1665649488568306 {vdd} 0.16680908203125 {vdd}
+ 0.1668090894818306 0 0.16705322265625 0 0.1670532301068306 {vdd} 0.16729736328125 {vdd}
+ 0.1672973707318306 0 0.16754150390625 0 0.1675415113568306 {vdd} 0.16778564453125 {vdd}
+ 0.1677856519818306 0 0.16802978515625 0 0.1680297926068306 {vdd} 0.16827392578125 {vdd}
+ 0.1682739332318306 0 0.16851806640625 0 0.1685180738568306 {vdd} 0.16876220703125 {vdd}
+ 0.1687622144818306 0 0.16900634765625 0 0.1690063551068306 {vdd} 0.16925048828125 {vdd}
+ 0.1692504957318306 0 0.16949462890625 0 0.1694946363568306 {vdd} 0.16973876953125 {vdd}
+ 0.1697387769818306 0 0.16998291015625 0 0.1699829176068306 {vdd} 0.17022705078125 {vdd}
+ 0.1702270582318306 0 0.17047119140625 0 0.1704711988568306 {vdd} 0.17071533203125 {vdd}
+ 0.1707153394818306 0 0.17095947265625 0 0.1709594801068306 {vdd} 0.17120361328125 {vdd}
+ 0.1712036207318306 0 0.17144775390625 0 0.1714477613568306 {vdd} 0.17169189453125 {vdd}
+ 0.1716919019818306 0 0.17193603515625 0 0.1719360426068306 {vdd} 0.17218017578125 {vdd}
+ 0.1721801832318306 0 0.17242431640625 0 0.1724243238568306 {vdd} 0.17266845703125 {vdd}
+ 0.1726684644818306 0 0.17291259765625 0 0.1729126051068306 {vdd} 0.17315673828125 {vdd}
+ 0.1731567457318306 0 0.17340087890625 0 0.1734008863568306 {vdd} 0.17364501953125 {vdd}
+ 0.1736450269818306 0 0.17388916015625 0 0.1738891676068306 {vdd} 0.17413330078125 {vdd}
+ 0.1741333082318306 0 0.17437744140625 0 0.1743774488568306 {vdd} 0.17462158203125 {vdd}
+ 0.1746215894818306 0 0.17486572265625 0 0.1748657301068306 {vdd} 0.17510986328125 {vdd}
+ 0.1751098707318306 0 0.17535400390625 0 0.1753540113568306 {vdd} 0.17559814453125 {vdd}
+ 0.1755981519818306 0 0.17584228515625 0 0.1758422926068306 {vdd} 0.17608642578125 {vdd}
+ 0.1760864332318306 0 0.17633056640625 0 0.1763305738568306 {vdd} 0.17657470703125 {vdd}
+ 0.1765747144818306 0 0.17681884765625 0 0.1768188551068306 {vdd} 0.17706298828125 {vdd}
+ 0.1770629957318306 0 0.17730712890625 0 0.1773071363568306 {vdd} 0.17755126953125 {vdd}
+ 0.1775512769818306 0 0.17779541015625 0 0.1777954176068306 {vdd} 0.17803955078125 {vdd}
+ 0.1780395582318306 0 0.17828369140625 0 0.1782836988568306 {vdd} 0.17852783203125 {vdd}
+ 0.1785278394818306 0 0.17877197265625 0 0.1787719801068306 {vdd} 0.17901611328125 {vdd}
+ 0.1790161207318306 0 0.17926025390625 0 0.1792602613568306 {vdd} 0.17950439453125 {vdd}
+ 0.1795044019818306 0 0.17974853515625 0 0.1797485426068306 {vdd} 0.17999267578125 {vdd}
+ 0.1799926832318306 0 0.18023681640625 0 0.1802368238568306 {vdd} 0.18048095703125 {vdd}
+ 0.1804809644818306 0 0.18072509765625 0 0.1807251051068306 {vdd} 0.18096923828125 {vdd}
+ 0.1809692457318306 0 0.18121337890625 0 0.1812133863568306 {vdd} 0.18145751953125 {vdd}
+ 0.1814575269818306 0 0.18170166015625 0 0.1817016676068306 {vdd} 0.18194580078125 {vdd}
+ 0.1819458082318306 0 0.18218994140625 0 0.1821899488568306 {vdd} 0.18243408203125 {vdd}
+ 0.1824340894818306 0 0.18267822265625 0 0.1826782301068306 {vdd} 0.18292236328125 {vdd}
+ 0.1829223707318306 0 0.18316650390625 0 0.1831665113568306 {vdd} 0.18341064453125 {vdd}
+ 0.1834106519818306 0 0.18365478515625 0 0.1836547926068306 {vdd} 0.18389892578125 {vdd}
+ 0.1838989332318306 0 0.18414306640625 0 0.1841430738568306 {vdd} 0.18438720703125 {vdd}
+ 0.1843872144818306 0 0.18463134765625 0 0.1846313551068306 {vdd} 0.18487548828125 {vdd}
+ 0.1848754957318306 0 0.18511962890625 0 0.1851196363568306 {vdd} 0.18536376953125 {vdd}
+ 0.1853637769818306 0 0.18560791015625 0 0.1856079176068306 {vdd} 0.18585205078125 {vdd}
+ 0.1858520582318306 0 0.18609619140625 0 0.1860961988568306 {vdd} 0.18634033203125 {vdd}
+ 0.1863403394818306 0 0.18658447265625 0 0.1865844801068306 {vdd} 0.18682861328125 {vdd}
+ 0.1868286207318306 0 0.18707275390625 0 0.1870727613568306 {vdd} 0.18731689453125 {vdd}
+ 0.1873169019818306 0 0.18756103515625 0 0.1875610426068306 {vdd} 0.18780517578125 {vdd}
+ 0.1878051832318306 0 0.18804931640625 0 0.1880493238568306 {vdd} 0.18829345703125 {vdd}
+ 0.1882934644818306 0 0.18853759765625 0 0.1885376051068306 {vdd} 0.18878173828125 {vdd}
+ 0.1887817457318306 0 0.18902587890625 0 0.1890258863568306 {vdd} 0.18927001953125 {vdd}
+ 0.1892700269818306 0 0.18951416015625 0 0.1895141676068306 {vdd} 0.18975830078125 {vdd}
+ 0.1897583082318306 0 0.19000244140625 0 0.1900024488568306 {vdd} 0.19024658203125 {vdd}
+ 0.1902465894818306 0 0.19049072265625 0 0.1904907301068306 {vdd} 0.19073486328125 {vdd}
+ 0.1907348707318306 0 0.19097900390625 0 0.1909790113568306 {vdd} 0.19122314453125 {vdd}
+ 0.1912231519818306 0 0.19146728515625 0 0.1914672926068306 {vdd} 0.19171142578125 {vdd}
+ 0.1917114332318306 0 0.19195556640625 0 0.1919555738568306 {vdd} 0.19219970703125 {vdd}
+ 0.1921997144818306 0 0.19244384765625 0 0.1924438551068306 {vdd} 0.19268798828125 {vdd}
+ 0.1926879957318306 0 0.19293212890625 0 0.1929321363568306 {vdd} 0.19317626953125 {vdd}
+ 0.1931762769818306 0 0.19342041015625 0 0.1934204176068306 {vdd} 0.19366455078125 {vdd}
+ 0.1936645582318306 0 0.19390869140625 0 0.1939086988568306 {vdd} 0.19415283203125 {vdd}
+ 0.1941528394818306 0 0.19439697265625 0 0.1943969801068306 {vdd} 0.19464111328125 {vdd}
+ 0.1946411207318306 0 0.19488525390625 0 0.1948852613568306 {vdd} 0.19512939453125 {vdd}
+ 0.1951294019818306 0 0.19537353515625 0 0.1953735426068306 {vdd} 0.19561767578125 {vdd}
+ 0.1956176832318306 0 0.19586181640625 0 0.1958618238568306 {vdd} 0.19610595703125 {vdd}
+ 0.1961059644818306 0 0.19635009765625 0 0.1963501051068306 {vdd} 0.19659423828125 {vdd}
+ 0.1965942457318306 0 0.19683837890625 0 0.1968383863568306 {vdd} 0.19708251953125 {vdd}
+ 0.1970825269818306 0 0.19732666015625 0 0.1973266676068306 {vdd} 0.19757080078125 {vdd}
+ 0.1975708082318306 0 0.19781494140625 0 0.1978149488568306 {vdd} 0.19805908203125 {vdd}
+ 0.1980590894818306 0 0.19830322265625 0 0.1983032301068306 {vdd} 0.19854736328125 {vdd}
+ 0.1985473707318306 0 0.19879150390625 0 0.1987915113568306 {vdd} 0.19903564453125 {vdd}
+ 0.1990356519818306 0 0.19927978515625 0 0.1992797926068306 {vdd} 0.19952392578125 {vdd}
+ 0.1995239332318306 0 0.19976806640625 0 0.1997680738568306 {vdd} 0.20001220703125 {vdd}
+ 0.2000122144818306 0 0.20025634765625 0 0.2002563551068306 {vdd} 0.20050048828125 {vdd}
+ 0.2005004957318306 0 0.20074462890625 0 0.2007446363568306 {vdd} 0.20098876953125 {vdd}
+ 0.2009887769818306 0 0.20123291015625 0 0.2012329176068306 {vdd} 0.20147705078125 {vdd}
+ 0.2014770582318306 0 0.20172119140625 0 0.2017211988568306 {vdd} 0.20196533203125 {vdd}
+ 0.2019653394818306 0 0.20220947265625 0 0.2022094801068306 {vdd} 0.20245361328125 {vdd}
+ 0.2024536207318306 0 0.20269775390625 0 0.2026977613568306 {vdd} 0.20294189453125 {vdd}
+ 0.2029419019818306 0 0.20318603515625 0 0.2031860426068306 {vdd} 0.20343017578125 {vdd}
+ 0.2034301832318306 0 0.20367431640625 0 0.2036743238568306 {vdd} 0.20391845703125 {vdd}
+ 0.2039184644818306 0 0.20416259765625 0 0.2041626051068306 {vdd} 0.20440673828125 {vdd}
+ 0.2044067457318306 0 0.20465087890625 0 0.2046508863568306 {vdd} 0.20489501953125 {vdd}
+ 0.2048950269818306 0 0.20513916015625 0 0.2051391676068306 {vdd} 0.20538330078125 {vdd}
+ 0.2053833082318306 0 0.20562744140625 0 0.2056274488568306 {vdd} 0.20587158203125 {vdd}
+ 0.2058715894818306 0 0.20611572265625 0 0.2061157301068306 {vdd} 0.20635986328125 {vdd}
+ 0.2063598707318306 0 0.20660400390625 0 0.2066040113568306 {vdd} 0.20684814453125 {vdd}
+ 0.2068481519818306 0 0.20709228515625 0 0.2070922926068306 {vdd} 0.20733642578125 {vdd}
+ 0.2073364332318306 0 0.20758056640625 0 0.2075805738568306 {vdd} 0.20782470703125 {vdd}
+ 0.2078247144818306 0 0.20806884765625 0 0.2080688551068306 {vdd} 0.20831298828125 {vdd}
+ 0.2083129957318306 0 0.20855712890625 0 0.2085571363568306 {vdd} 0.20880126953125 {vdd}
+ 0.2088012769818306 0 0.20904541015625 0 0.2090454176068306 {vdd} 0.20928955078125 {vdd}
+ 0.2092895582318306 0 0.20953369140625 0 0.2095336988568306 {vdd} 0.20977783203125 {vdd}
+ 0.2097778394818306 0 0.21002197265625 0 0.2100219801068306 {vdd} 0.21026611328125 {vdd}
+ 0.2102661207318306 0 0.21051025390625 0 0.2105102613568306 {vdd} 0.21075439453125 {vdd}
+ 0.2107544019818306 0 0.21099853515625 0 0.2109985426068306 {vdd} 0.21124267578125 {vdd}
+ 0.2112426832318306 0 0.21148681640625 0 0.2114868238568306 {vdd} 0.21173095703125 {vdd}
+ 0.2117309644818306 0 0.21197509765625 0 0.2119751051068306 {vdd} 0.21221923828125 {vdd}
+ 0.2122192457318306 0 0.21246337890625 0 0.2124633863568306 {vdd} 0.21270751953125 {vdd}
+ 0.2127075269818306 0 0.21295166015625 0 0.2129516676068306 {vdd} 0.21319580078125 {vdd}
+ 0.2131958082318306 0 0.21343994140625 0 0.2134399488568306 {vdd} 0.21368408203125 {vdd}
+ 0.2136840894818306 0 0.21392822265625 0 0.2139282301068306 {vdd} 0.21417236328125 {vdd}
+ 0.2141723707318306 0 0.21441650390625 0 0.2144165113568306 {vdd} 0.21466064453125 {vdd}
+ 0.2146606519818306 0 0.21490478515625 0 0.2149047926068306 {vdd} 0.21514892578125 {vdd}
+ 0.2151489332318306 0 0.21539306640625 0 0.2153930738568306 {vdd} 0.21563720703125 {vdd}
+ 0.2156372144818306 0 0.21588134765625 0 0.2158813551068306 {vdd} 0.21612548828125 {vdd}
+ 0.2161254957318306 0 0.21636962890625 0 0.2163696363568306 {vdd} 0.21661376953125 {vdd}
+ 0.2166137769818306 0 0.21685791015625 0 0.2168579176068306 {vdd} 0.21710205078125 {vdd}
+ 0.2171020582318306 0 0.21734619140625 0 0.2173461988568306 {vdd} 0.21759033203125 {vdd}
+ 0.2175903394818306 0 0.21783447265625 0 0.2178344801068306 {vdd} 0.21807861328125 {vdd}
+ 0.2180786207318306 0 0.21832275390625 0 0.2183227613568306 {vdd} 0.21856689453125 {vdd}
+ 0.2185669019818306 0 0.21881103515625 0 0.2188110426068306 {vdd} 0.21905517578125 {vdd}
+ 0.2190551832318306 0 0.21929931640625 0 0.2192993238568306 {vdd} 0.21954345703125 {vdd}
+ 0.2195434644818306 0 0.21978759765625 0 0.2197876051068306 {vdd} 0.22003173828125 {vdd}
+ 0.2200317457318306 0 0.22027587890625 0 0.2202758863568306 {vdd} 0.22052001953125 {vdd}
+ 0.2205200269818306 0 0.22076416015625 0 0.2207641676068306 {vdd} 0.22100830078125 {vdd}
+ 0.2210083082318306 0 0.22125244140625 0 0.2212524488568306 {vdd} 0.22149658203125 {vdd}
+ 0.2214965894818306 0 0.22174072265625 0 0.2217407301068306 {vdd} 0.22198486328125 {vdd}
+ 0.2219848707318306 0 0.22222900390625 0 0.2222290113568306 {vdd} 0.22247314453125 {vdd}
+ 0.2224731519818306 0 0.22271728515625 0 0.2227172926068306 {vdd} 0.22296142578125 {vdd}
+ 0.2229614332318306 0 0.22320556640625 0 0.2232055738568306 {vdd} 0.22344970703125 {vdd}
+ 0.2234497144818306 0 0.22369384765625 0 0.2236938551068306 {vdd} 0.22393798828125 {vdd}
+ 0.2239379957318306 0 0.22418212890625 0 0.2241821363568306 {vdd} 0.22442626953125 {vdd}
+ 0.2244262769818306 0 0.22467041015625 0 0.2246704176068306 {vdd} 0.22491455078125 {vdd}
+ 0.2249145582318306 0 0.22515869140625 0 0.2251586988568306 {vdd} 0.22540283203125 {vdd}
+ 0.2254028394818306 0 0.22564697265625 0 0.2256469801068306 {vdd} 0.22589111328125 {vdd}
+ 0.2258911207318306 0 0.22613525390625 0 0.2261352613568306 {vdd} 0.22637939453125 {vdd}
+ 0.2263794019818306 0 0.22662353515625 0 0.2266235426068306 {vdd} 0.22686767578125 {vdd}
+ 0.2268676832318306 0 0.22711181640625 0 0.2271118238568306 {vdd} 0.22735595703125 {vdd}
+ 0.2273559644818306 0 0.22760009765625 0 0.2276001051068306 {vdd} 0.22784423828125 {vdd}
+ 0.2278442457318306 0 0.22808837890625 0 0.2280883863568306 {vdd} 0.22833251953125 {vdd}
+ 0.2283325269818306 0 0.22857666015625 0 0.2285766676068306 {vdd} 0.22882080078125 {vdd}
+ 0.2288208082318306 0 0.22906494140625 0 0.2290649488568306 {vdd} 0.22930908203125 {vdd}
+ 0.2293090894818306 0 0.22955322265625 0 0.2295532301068306 {vdd} 0.22979736328125 {vdd}
+ 0.2297973707318306 0 0.23004150390625 0 0.2300415113568306 {vdd} 0.23028564453125 {vdd}
+ 0.2302856519818306 0 0.23052978515625 0 0.2305297926068306 {vdd} 0.23077392578125 {vdd}
+ 0.2307739332318306 0 0.23101806640625 0 0.2310180738568306 {vdd} 0.23126220703125 {vdd}
+ 0.2312622144818306 0 0.23150634765625 0 0.2315063551068306 {vdd} 0.23175048828125 {vdd}
+ 0.2317504957318306 0 0.23199462890625 0 0.2319946363568306 {vdd} 0.23223876953125 {vdd}
+ 0.2322387769818306 0 0.23248291015625 0 0.2324829176068306 {vdd} 0.23272705078125 {vdd}
+ 0.2327270582318306 0 0.23297119140625 0 0.2329711988568306 {vdd} 0.23321533203125 {vdd}
+ 0.2332153394818306 0 0.23345947265625 0 0.2334594801068306 {vdd} 0.23370361328125 {vdd}
+ 0.2337036207318306 0 0.23394775390625 0 0.2339477613568306 {vdd} 0.23419189453125 {vdd}
+ 0.2341919019818306 0 0.23443603515625 0 0.2344360426068306 {vdd} 0.23468017578125 {vdd}
+ 0.2346801832318306 0 0.23492431640625 0 0.2349243238568306 {vdd} 0.23516845703125 {vdd}
+ 0.2351684644818306 0 0.23541259765625 0 0.2354126051068306 {vdd} 0.23565673828125 {vdd}
+ 0.2356567457318306 0 0.23590087890625 0 0.2359008863568306 {vdd} 0.23614501953125 {vdd}
+ 0.2361450269818306 0 0.23638916015625 0 0.2363891676068306 {vdd} 0.23663330078125 {vdd}
+ 0.2366333082318306 0 0.23687744140625 0 0.2368774488568306 {vdd} 0.23712158203125 {vdd}
+ 0.2371215894818306 0 0.23736572265625 0 0.2373657301068306 {vdd} 0.23760986328125 {vdd}
+ 0.2376098707318306 0 0.23785400390625 0 0.2378540113568306 {vdd} 0.23809814453125 {vdd}
+ 0.2380981519818306 0 0.23834228515625 0 0.2383422926068306 {vdd} 0.23858642578125 {vdd}
+ 0.2385864332318306 0 0.23883056640625 0 0.2388305738568306 {vdd} 0.23907470703125 {vdd}
+ 0.2390747144818306 0 0.23931884765625 0 0.2393188551068306 {vdd} 0.23956298828125 {vdd}
+ 0.2395629957318306 0 0.23980712890625 0 0.2398071363568306 {vdd} 0.24005126953125 {vdd}
+ 0.2400512769818306 0 0.24029541015625 0 0.2402954176068306 {vdd} 0.24053955078125 {vdd}
+ 0.2405395582318306 0 0.24078369140625 0 0.2407836988568306 {vdd} 0.24102783203125 {vdd}
+ 0.2410278394818306 0 0.24127197265625 0 0.2412719801068306 {vdd} 0.24151611328125 {vdd}
+ 0.2415161207318306 0 0.24176025390625 0 0.2417602613568306 {vdd} 0.24200439453125 {vdd}
+ 0.2420044019818306 0 0.24224853515625 0 0.2422485426068306 {vdd} 0.24249267578125 {vdd}
+ 0.2424926832318306 0 0.24273681640625 0 0.2427368238568306 {vdd} 0.24298095703125 {vdd}
+ 0.2429809644818306 0 0.24322509765625 0 0.2432251051068306 {vdd} 0.24346923828125 {vdd}
+ 0.2434692457318306 0 0.24371337890625 0 0.2437133863568306 {vdd} 0.24395751953125 {vdd}
+ 0.2439575269818306 0 0.24420166015625 0 0.2442016676068306 {vdd} 0.24444580078125 {vdd}
+ 0.2444458082318306 0 0.24468994140625 0 0.2446899488568306 {vdd} 0.24493408203125 {vdd}
+ 0.2449340894818306 0 0.24517822265625 0 0.2451782301068306 {vdd} 0.24542236328125 {vdd}
+ 0.2454223707318306 0 0.24566650390625 0 0.2456665113568306 {vdd} 0.24591064453125 {vdd}
+ 0.2459106519818306 0 0.24615478515625 0 0.2461547926068306 {vdd} 0.24639892578125 {vdd}
+ 0.2463989332318306 0 0.24664306640625 0 0.2466430738568306 {vdd} 0.24688720703125 {vdd}
+ 0.2468872144818306 0 0.24713134765625 0 0.2471313551068306 {vdd} 0.24737548828125 {vdd}
+ 0.2473754957318306 0 0.24761962890625 0 0.2476196363568306 {vdd} 0.24786376953125 {vdd}
+ 0.2478637769818306 0 0.24810791015625 0 0.2481079176068306 {vdd} 0.24835205078125 {vdd}
+ 0.2483520582318306 0 0.24859619140625 0 0.2485961988568306 {vdd} 0.24884033203125 {vdd}
+ 0.2488403394818306 0 0.24908447265625 0 0.2490844801068306 {vdd} 0.24932861328125 {vdd}
+ 0.2493286207318306 0 0.24957275390625 0 0.2495727613568306 {vdd} 0.24981689453125 {vdd}
+ 0.2498169019818306 0 0.25006103515625 0 0.2500610426068306 {vdd} 0.25030517578125 {vdd}
+ 0.2503051832318306 0)
* end of clock
rclk clksrc clkch 1k

* mode lines: a short reset, then run with the choppers on; code at mid scale
vcal calsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rcal calsrc cal 1k
vorst orstsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rorst orstsrc orst 1k
ven ensrc 0 pwl(0 0 80u 0 80.01u {vdd})
ren ensrc chop_en 1k
rstrobe strobe 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* electrodes: 1 mVpp differential at 40 Hz from 3 ms, 10 kOhm each, body to vcm
* the fit (zanchop/post.py) takes the last whole period, 5.5 to 30.5 ms: the closed loop's corner,
* 326 to 385 Hz over the corners, answers the onset with a 0.41 to 0.49 ms time constant, and
* 2.5 ms after the onset the fit reads within 0.001 dB of later windows; the period from the onset
* itself read 0.074 dB low at typ (docs/notes/gain-losses.md)
rbody vcm body 10k
vsigp sigp body sin(0 0.25m 40 3m)
vsign sign body sin(0 -0.25m 40 3m)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

* record length: 30.5 ms in sign-off (the fitted period ends there), 250 ms for the long run outside CI
.param tstop=30.5m
.csparam tstop={tstop}

.control
save v(inp) v(inn) v(outp) v(outn)
tran 2u $&tstop 0 5u uic
write gain.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
