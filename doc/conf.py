project = "Exsyl"
root_doc = "index"
language = "en"

# upset_table.rst is written by python -m exsyl.upset and read only through the include in upset.rst
exclude_patterns = ["_build", "upset_table.rst"]

html_theme = "alabaster"
html_title = "Exsyl reference manual"
html_show_copyright = False
html_show_sourcelink = False
