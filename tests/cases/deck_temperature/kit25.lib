/* Liberty for the deck temperature cases: only the attribute the check reads matters. */
library (deck_temperature_kit) {
  nom_temperature : 25.000000000;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    temperature : 25.000000000;
  }
}
