pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub kit_liberty: &'static str,
    pub vdd: f64,
    pub temperature: f64,
}

pub const CORNERS: &[Corner] = &[Corner {
    name: "mos_tt",
    section: "mos_tt",
    kit_liberty: "sg13g2_stdcell_typ_1p20V_25C.lib",
    vdd: 1.2,
    temperature: 25.0,
}];

pub fn find(name: &str) -> Result<&'static Corner, String> {
    CORNERS
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| {
            let known: Vec<&str> = CORNERS.iter().map(|corner| corner.name).collect();
            format!(
                "unknown corner '{name}'; known corners: {}",
                known.join(", ")
            )
        })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn typical_corner_is_known() {
        let corner = find("mos_tt").unwrap();
        assert_eq!(corner.kit_liberty, "sg13g2_stdcell_typ_1p20V_25C.lib");
    }

    #[test]
    fn unknown_corner_names_the_known_ones() {
        let error = find("nokit").err().unwrap();
        assert!(error.contains("'nokit'"), "{error}");
        assert!(error.contains("mos_tt"), "{error}");
    }
}
