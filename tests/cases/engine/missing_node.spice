* capacitor card short of its second node
C0 A 0.04571f
