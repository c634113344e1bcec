* Common-emitter npn13G2 between the model's ports

* Input at rfin against node 0, output at rfout against vss, which is node 0 here
Rreturn vss 0 0
Xq rfout rfin 0 0 npn13g2 nx=8
