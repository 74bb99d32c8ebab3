# Supply power over the limit with an idle copy of the Q gate

| Symptom | Cause | Fix |
|---|---|---|
| With the Q gate and a full idle copy of it on OUTR and QI, `macro_power` gave 251.43 uW at tt against the 250 uW limit, where the tile before gave 249.22 uW on the same tree (`signoff sim signoff/jervale.toml macro_power --corner tt`, 2026-12-26) | OUTR falls slowly, through the weak tail, and while it passes the middle of the supply both the PMOS and the NMOS stack of the idle copy conduct whenever QI is high. The copy drove nothing, so that current was all waste. The stage bench put it at 8 fJ a read of one amplifier at tt | The copy gave way to two MOS capacitors on OUTR with the sizes of the Q gate's OUTL devices (a 1.0/0.25 PMOS with source and drain on VDD, a 1.0/0.15 NMOS with source and drain on VSS), which load OUTR as the Q gate loads OUTL and draw no current. `macro_power` then gave 248.65 uW, and SAE to Q at ss, 105 C moved from 2.538 to 2.517 ns |

The Q gate itself has the same crowbar current on a read of 1 that follows a read of 0, which is what it costs to take Q from OUTL.
