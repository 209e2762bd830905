* model_card_garbled: a model card cut off after its header (test input of tests/test_model_fit.py,
* written for the test: the card line is misspelt and no parameter follows)
.modle agrella_fit agrella_va (
