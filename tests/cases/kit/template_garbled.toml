[row]
height = 3.78
site = "CoreSite
