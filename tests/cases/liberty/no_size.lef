VERSION 5.7 ;
MACRO made_up_sized
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 2.0 ;
END made_up_sized
MACRO made_up_unsized
  CLASS CORE ;
  ORIGIN 0 0 ;
END made_up_unsized
MACRO made_up_after
  CLASS CORE ;
  SIZE 3 BY 4 ;
END made_up_after
END LIBRARY
