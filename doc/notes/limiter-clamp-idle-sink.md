# Idle sink of the clamp driver

The clamp driver sinks its idle current from CG, and a diode from VOUT held CG one threshold below VOUT. That current, about 1 uA, was drawn from VOUT at zero demand, and CG needed to swing by more than 1.2 V before the clamp conducted.

CG is now held by a follower from VIN whose gate NK sits two unit clamp diodes above VOUT at 70 nA. The follower is nine times weaker than a unit diode, so CG idles within 0.3 V above VOUT and the clamp leaks only a few nA. The 70 nA of NK is then the only DC current into VOUT.

Note that the sink mirror of the clamp driver must stay at four times its diode. At twice, CG rose into conduction at the fast corner and the clamp carried 3.7 mA from the pass at zero demand.

| corner | DC current into VOUT at zero demand, before | after |
|---|---|---|
| tt | -1.00 uA | 59 nA |
| slow | -0.90 uA | 3 nA |
| fast | -1.08 uA | 81 nA |
