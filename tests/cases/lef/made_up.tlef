# A made-up tech LEF with one site.
SITE onesite
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END onesite
