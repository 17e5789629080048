* parameters that both model files read
.param rsheet=120 cunit=2.5f
