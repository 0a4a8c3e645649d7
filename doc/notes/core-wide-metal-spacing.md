# Wide metal spacing in the drawn core

The first DRC of the drawn core (`signoff run signoff/cuasdac_core.toml --only drc,lvs`) found 8 KLayout m1.3ab and 44 m2.3ab errors, with 36 Magic met1.3b and 2772 met2.3b marks at the same places. Metal wider than 3 µm needs 0.28 µm to its neighbours, not 0.14 µm. The two channel tracks of a tap, each about 10 µm tall, were 0.2 µm apart. The pfet source plates between two drain straps were up to 3.6 µm wide wherever two straps fell four fingers apart, and they kept only 0.16 µm to the straps.

Fix: the two tracks of a tap are 0.3 µm apart, and a source plate wider than 2.9 µm is split over a drain finger. The plates then stay narrow, so 0.16 µm to a strap is legal, and every source finger still has its own plate and via stack.
