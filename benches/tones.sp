* tones: the filter benches' multitone EMF
* f0 + 3k MHz, k = -6..-1, and f0 - 60 MHz: none at f0, where the offsets land
.subckt tones ep en
Bep ep 0 V = 2.5m*(
+ sin(2*pi*({f0}-18e6)*time+18.850) +
+ sin(2*pi*({f0}-15e6)*time+13.090) +
+ sin(2*pi*({f0}-12e6)*time+8.378) +
+ sin(2*pi*({f0}-9e6)*time+4.712) +
+ sin(2*pi*({f0}-6e6)*time+2.094) +
+ sin(2*pi*({f0}-3e6)*time+0.524) +
+ sin(2*pi*({f0}-60e6)*time))
Ben en 0 V = -v(ep)
.ends tones
