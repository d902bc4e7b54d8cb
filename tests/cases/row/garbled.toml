# a row template with an unclosed string and an unclosed table header

[row]
site = "CoreSite
height = 3.78

[rails
width = 0.44
